// ----------------------------------------------------------------------------
// floor.rs    blocks side by side on shared supply straps
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{snap_down, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Call, Circuit};
use crate::prim::unit_array::LINE_WIDTH;
use crate::prim::{Primitive, ShieldedRoute};
use crate::tech::{rule, Metal, M2, METAL2, METAL3};
use crate::tile::Block;

/// A block in a floor, its ports on the floor's nets in the order of the block's ports.
#[derive(Clone, Debug)]
pub struct Member {
    pub instance: String,
    pub block: Block,
    pub nets: Vec<String>,
}

/// Blocks in one row from left to right, each drawn at the height of the
/// tallest, with their supply straps on one line and joined across each gap.
/// A net between two neighbours crosses their gap on a shielded route; each
/// of `labels` is named on its metal's text datatype and stays no port.
#[derive(Clone, Debug)]
pub struct Floor {
    pub name: String,
    pub ports: Vec<String>,
    pub members: Vec<Member>,
    pub labels: Vec<String>,
    pub power: String,
    pub ground: String,
}

/// One member of a floor as a cell of its own, drawn at the floor's height.
/// The floor holds the member under the block's own cell name, so a build of
/// the block alone must be that same drawing. Two drawings under one name
/// would clash wherever both GDS files are read together, and the block
/// checked alone would not be the one inside the floor.
#[derive(Clone, Debug)]
pub struct FloorBlock {
    pub floor: Floor,
    index: usize,
}

impl FloorBlock {
    pub fn new(floor: Floor, instance: &str) -> Result<FloorBlock> {
        let index = floor
            .members
            .iter()
            .position(|m| m.instance == instance)
            .ok_or_else(|| Error::Description(format!("floor {} has no block {instance}", floor.name)))?;
        Ok(FloorBlock { floor, index })
    }

    pub fn block(&self) -> &Block {
        &self.floor.members[self.index].block
    }
}

impl Primitive for FloorBlock {
    fn circuit(&self) -> Result<Circuit> {
        self.block().circuit()
    }

    /// The whole floor's leaves, since every member's height is needed.
    fn leaf_requests(&self) -> Vec<LeafRequest> {
        self.floor.leaf_requests()
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        let mut cells = self.floor.draw_members(leaves, leaf_names)?;
        Ok(cells.swap_remove(self.index))
    }
}

// ---------------------------------------------------------------- drawing rules

/// Gap between neighbours: the shielded route and a Metal2 space on each side.
const GAP: i64 = 5_000;
const ROUTE_WIDTH: i64 = 500;
const ROUTE_SPACE: i64 = 500;
/// Bare signal end of a ShieldedRoute beyond its shields.
const ROUTE_END: i64 = 1_000;
/// Shortest shielded length between the two ends of a route.
const ROUTE_LEAST: i64 = 2_000;
/// Bare jog of a route across the gap, this far from the left block's edge.
const JOG_SPACE: i64 = 300;

impl Floor {
    fn validate(&self) -> Result<()> {
        if self.members.is_empty() {
            return Err(Error::Description(format!("floor {} has no block", self.name)));
        }
        for member in &self.members {
            if member.nets.len() != member.block.ports.len() {
                return Err(Error::Description(format!(
                    "block {} of floor {} has {} ports and {} nets",
                    member.instance,
                    self.name,
                    member.block.ports.len(),
                    member.nets.len()
                )));
            }
        }
        Ok(())
    }

    /// The floor's net on each port of a member.
    fn net_of(member: &Member, port: &str) -> Option<String> {
        let index = member.block.ports.iter().position(|p| p == port)?;
        Some(member.nets[index].clone())
    }
}

impl Primitive for Floor {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let ports: Vec<&str> = self.ports.iter().map(String::as_str).collect();
        let mut circuit = Circuit::new(&self.name, &ports);
        for member in &self.members {
            circuit.calls.push(Call {
                name: member.instance.clone(),
                cell: member.block.name.clone(),
                nets: member.nets.clone(),
            });
        }
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        self.members.iter().flat_map(|m| m.block.leaf_requests()).collect()
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;

        // blocks side by side at the floor's height
        let cells = self.draw_members(leaves, leaf_names)?;
        let mut origins = Vec::new();
        let mut x = 0;
        for cell in &cells {
            let bbox = cell.bbox(leaves)?;
            origins.push(Point::new(x - bbox.x0, -bbox.y0));
            x += bbox.width() + GAP;
        }

        // every member's pins on the floor's nets
        let mut pins: BTreeMap<String, Vec<(usize, Metal, Rect)>> = BTreeMap::new();
        for (index, (member, cell)) in self.members.iter().zip(&cells).enumerate() {
            for pin in &cell.pins {
                let net = Floor::net_of(member, &pin.net).ok_or_else(|| Error::Route {
                    net: pin.net.clone(),
                    cause: format!("block {} has a pin that is no port of it", member.instance),
                })?;
                let rect = pin.rect.shifted(origins[index].x, origins[index].y);
                pins.entry(net).or_default().push((index, pin.metal, rect));
            }
        }

        let mut floor = Cell::new(&self.name);
        let mut bridges: BTreeMap<usize, Rect> = BTreeMap::new();

        // supply straps joined across every gap, with the floor's pins on the outer ends
        for (supply, usage) in [(&self.ground, PortUse::Ground), (&self.power, PortUse::Power)] {
            let ends = pins.get(supply).cloned().unwrap_or_default();
            let of = |index: usize| -> Vec<Rect> {
                ends.iter()
                    .filter(|(k, metal, _)| *k == index && metal.level == 2)
                    .map(|(_, _, r)| *r)
                    .collect()
            };
            for index in 0..self.members.len() {
                let here = of(index);
                if here.len() < 2 {
                    return Err(Error::Route {
                        net: supply.clone(),
                        cause: format!("block {} has no strap pin at each end", self.members[index].instance),
                    });
                }
                let left = *here.iter().min_by_key(|r| r.x0).unwrap();
                let right = *here.iter().max_by_key(|r| r.x1).unwrap();
                if index == 0 {
                    floor.pin(supply, M2, left, usage);
                }
                if index + 1 == self.members.len() {
                    floor.pin(supply, M2, right, usage);
                    continue;
                }
                let next = of(index + 1);
                let Some(across) = next.iter().min_by_key(|r| r.x0) else {
                    continue;
                };
                if (across.y0, across.y1) != (right.y0, right.y1) {
                    return Err(Error::Route {
                        net: supply.clone(),
                        cause: format!(
                            "the straps of blocks {} and {} stand at different heights",
                            self.members[index].instance,
                            self.members[index + 1].instance
                        ),
                    });
                }
                let bridge = Rect::new(right.x1, right.y0, across.x0, right.y1);
                floor.rect(METAL2, bridge);
                if supply == &self.ground {
                    bridges.insert(index, bridge);
                }
            }
        }

        for (net, found) in &pins {
            if *net == self.power || *net == self.ground {
                continue;
            }
            let members: Vec<usize> = {
                let mut list: Vec<usize> = found.iter().map(|(index, _, _)| *index).collect();
                list.dedup();
                list
            };
            if members.len() == 2 {
                self.route(&mut floor, net, found, &bridges, leaves)?;
                continue;
            }
            if members.len() > 2 {
                return Err(Error::Route {
                    net: net.clone(),
                    cause: format!(
                        "floor {} joins neighbours only, and it has pins on {} blocks",
                        self.name,
                        members.len()
                    ),
                });
            }
            for (_, metal, rect) in found {
                if self.ports.contains(net) {
                    floor.pin(net, *metal, *rect, PortUse::Signal);
                } else if self.labels.contains(net) {
                    floor.label(net, *metal, *rect);
                } else {
                    return Err(Error::Route {
                        net: net.clone(),
                        cause: format!(
                            "it leaves block {} but is neither a port nor a label of floor {}",
                            self.members[members[0]].instance, self.name
                        ),
                    });
                }
            }
        }

        for (cell, origin) in cells.into_iter().zip(origins) {
            floor.place_cell(cell, Placement::at(origin));
        }
        floor.normalise(leaves)?;
        floor.check_grid()?;
        Ok(floor)
    }
}

impl Floor {
    /// Every member drawn at the floor's height, that of its tallest member
    /// drawn alone, the others with their channels made taller, so that
    /// every strap lies on one line.
    pub fn draw_members(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Vec<Cell>> {
        self.validate()?;

        // each member's own leaves, in the order of leaf_requests
        let mut names = leaf_names;
        let mut own = Vec::new();
        for member in &self.members {
            let count = member.block.leaf_requests().len();
            if names.len() < count {
                return Err(Error::Description(format!("no leaves for block {}", member.instance)));
            }
            own.push(&names[..count]);
            names = &names[count..];
        }

        // natural heights, then the shorter members again with the difference
        let mut cells = Vec::new();
        let mut heights = Vec::new();
        for (member, names) in self.members.iter().zip(&own) {
            let cell = member.block.draw(leaves, names, 0)?;
            heights.push(cell.bbox(leaves)?.height());
            cells.push(cell);
        }
        let height = heights.iter().copied().max().unwrap_or(0);
        for (index, member) in self.members.iter().enumerate() {
            if heights[index] == height {
                continue;
            }
            let cell = member.block.draw(leaves, own[index], height - heights[index])?;
            let drawn = cell.bbox(leaves)?.height();
            if drawn != height {
                return Err(Error::Description(format!(
                    "block {} of floor {} came out {drawn} nm high with its channel made taller, not the floor's {height} nm, so its straps miss those of the others",
                    member.instance, self.name
                )));
            }
            cells[index] = cell;
        }
        Ok(cells)
    }

    /// A vertical shielded route in the gap between two neighbours, from the
    /// left one's pin on its right edge to the right one's pin on its left
    /// edge, its lower shield plate dropped to the ground strap.
    fn route(
        &self,
        floor: &mut Cell,
        net: &str,
        found: &[(usize, Metal, Rect)],
        bridges: &BTreeMap<usize, Rect>,
        leaves: &BTreeMap<String, Leaf>,
    ) -> Result<()> {
        let failed = |cause: String| Error::Route {
            net: net.to_string(),
            cause,
        };
        let first = found.iter().map(|(index, _, _)| *index).min().unwrap();
        let left: Vec<&Rect> = found
            .iter()
            .filter(|(k, _, _)| *k == first)
            .map(|(_, _, r)| r)
            .collect();
        let right: Vec<&Rect> = found
            .iter()
            .filter(|(k, _, _)| *k != first)
            .map(|(_, _, r)| r)
            .collect();
        let second = found.iter().map(|(index, _, _)| *index).max().unwrap();
        if second != first + 1 || left.len() != 1 || right.len() != 1 || found.iter().any(|(_, m, _)| m.level != 3) {
            return Err(failed(format!(
                "floor {} routes a net between two neighbours from one Metal3 pin on each",
                self.name
            )));
        }
        let (left, right) = (*left[0], *right[0]);
        if right.x0 - left.x1 != GAP {
            return Err(failed(format!(
                "its pins stand {} nm apart, not on the facing edges of the gap",
                right.x0 - left.x1
            )));
        }

        // the route drawn along x, then turned onto the gap's centre line
        let (low, high) = (
            left.centre().y.min(right.centre().y),
            left.centre().y.max(right.centre().y),
        );
        let length = high - low - ROUTE_END;
        if length < ROUTE_LEAST {
            return self.route_across(floor, net, (left, right), bridges.get(&first), leaves);
        }
        let route = ShieldedRoute {
            name: format!("{}_{}", self.name, net.to_lowercase()),
            signal: net.to_string(),
            shield: self.ground.clone(),
            length,
            width: ROUTE_WIDTH,
            space: ROUTE_SPACE,
            load: None,
        };
        let cell = transposed(route.layout(leaves, &[])?);
        let bbox = cell.bbox(leaves)?;
        let centre = snap_down((left.x1 + right.x0) / 2);
        let origin = Point::new(centre - bbox.width() / 2, low - ROUTE_END / 2);
        let signal_x = origin.x + bbox.width() / 2;

        // pins to the route's bare ends
        for pin in [left, right] {
            let y = pin.centre().y;
            let (x0, x1) = if pin.x1 <= signal_x {
                (pin.x1 - LINE_WIDTH, signal_x + ROUTE_WIDTH / 2)
            } else {
                (signal_x - ROUTE_WIDTH / 2, pin.x0 + LINE_WIDTH)
            };
            floor.rect(
                METAL3,
                Rect::new(x0, y - pin.height() / 2, x1, y + pin.height() - pin.height() / 2),
            );
        }

        // the lower plate down to the ground strap
        let bridge = bridges
            .get(&first)
            .ok_or_else(|| failed(format!("no {} strap crosses its gap", self.ground)))?;
        let plate = Rect::new(
            origin.x,
            origin.y + ROUTE_END,
            origin.x + bbox.width(),
            origin.y + ROUTE_END + length,
        );
        self.place_route(floor, net, cell, origin, (plate, bridge))
    }
}

impl Floor {
    /// A horizontal shielded route across the gap at the height of the right
    /// pin, for pins too close in height for a vertical one. The left pin
    /// reaches the route's bare end through a short bare Metal3 jog beside the
    /// left block, so about 2 um of the net stays unshielded.
    fn route_across(
        &self,
        floor: &mut Cell,
        net: &str,
        (left, right): (Rect, Rect),
        bridge: Option<&Rect>,
        leaves: &BTreeMap<String, Leaf>,
    ) -> Result<()> {
        let failed = |cause: String| Error::Route {
            net: net.to_string(),
            cause,
        };
        let jog = left.x1 + JOG_SPACE;
        let length = right.x0 - jog - 2 * ROUTE_END;
        if length < ROUTE_LEAST {
            return Err(failed(format!(
                "its pins stand {} nm apart in height, and the gap leaves {length} nm for a route across it, under {ROUTE_LEAST} nm",
                (left.centre().y - right.centre().y).abs()
            )));
        }
        let route = ShieldedRoute {
            name: format!("{}_{}", self.name, net.to_lowercase()),
            signal: net.to_string(),
            shield: self.ground.clone(),
            length,
            width: ROUTE_WIDTH,
            space: ROUTE_SPACE,
            load: None,
        };
        let cell = route.layout(leaves, &[])?;
        let bbox = cell.bbox(leaves)?;
        let y = right.centre().y;
        let origin = Point::new(jog, y - bbox.height() / 2);

        // right pin onto the bare end, left pin through the jog
        let band = |rect: &Rect, y: i64, x0: i64, x1: i64| {
            Rect::new(x0, y - rect.height() / 2, x1, y + rect.height() - rect.height() / 2)
        };
        floor.rect(METAL3, band(&right, y, right.x0 - ROUTE_END / 2, right.x0 + LINE_WIDTH));
        let from = left.centre().y;
        floor.rect(METAL3, band(&left, from, left.x1 - LINE_WIDTH, jog + LINE_WIDTH));
        floor.rect(
            METAL3,
            Rect::new(
                jog,
                from.min(y) - left.height() / 2,
                jog + LINE_WIDTH,
                from.max(y) + left.height() - left.height() / 2,
            ),
        );
        floor.rect(METAL3, band(&left, y, jog, jog + ROUTE_END / 2));

        // the lower plate down to the ground strap
        let bridge = bridge.ok_or_else(|| failed(format!("no {} strap crosses its gap", self.ground)))?;
        let plate = Rect::new(
            origin.x + ROUTE_END,
            origin.y,
            origin.x + ROUTE_END + length,
            origin.y + bbox.height(),
        );
        self.place_route(floor, net, cell, origin, (plate, bridge))
    }
}

impl Floor {
    /// The route's cell at `origin`, its lower plate dropped to the ground
    /// strap that crosses the gap below it.
    fn place_route(
        &self,
        floor: &mut Cell,
        net: &str,
        cell: Cell,
        origin: Point,
        (plate, bridge): (Rect, &Rect),
    ) -> Result<()> {
        if bridge.y1 >= plate.y0 {
            return Err(Error::Route {
                net: net.to_string(),
                cause: format!("its route would meet the {} strap across the gap", self.ground),
            });
        }
        floor.rect(METAL2, Rect::new(plate.x0, bridge.y0, plate.x1, plate.y0 + rule::MN_A));
        floor.place_cell(cell, Placement::at(origin));
        Ok(())
    }
}

/// The cell mirrored about the line x = y, which turns a straight route
/// drawn along x into one along y.
fn transposed(mut cell: Cell) -> Cell {
    let flip = |r: &Rect| Rect::new(r.y0, r.x0, r.y1, r.x1);
    for (_, rect) in cell.shapes.iter_mut() {
        *rect = flip(rect);
    }
    for pin in cell.pins.iter_mut() {
        pin.rect = flip(&pin.rect);
    }
    cell
}
