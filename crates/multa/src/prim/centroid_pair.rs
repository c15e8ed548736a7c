// ----------------------------------------------------------------------------
// centroid_pair.rs    common-centroid differential pair
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{snap_up, Orientation, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Circuit, Device, Mos};
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::unit_array::{
    unit_leaf, via_stack, BAR_WIDTH, LINE_PITCH, LINE_WIDTH, PIN_LENGTH, RING_CLEARANCE, VIA_PAD,
};
use crate::prim::{add_dummies, Primitive};
use crate::tech::{rule, MosKind, CONT, GATPOLY, M1, M3, METAL1, METAL2, METAL3, THICKGATEOX, VIA1, VIA2};

/// Devices A and B of `units` equal hv NMOS units each, in two rows
/// ABBA over BAAB between dummies, inside a p-tap ring.
#[derive(Clone, Debug)]
pub struct CentroidPair {
    pub name: String,
    pub unit: Mos,
    pub units: usize,
    pub gate_a: String,
    pub gate_b: String,
    pub drain_a: String,
    pub drain_b: String,
    pub source: String,
    pub bulk: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    A,
    B,
}

/// Shapes, leaves and spine contacts of the upper half, in array coordinates.
#[derive(Default)]
struct Half {
    shapes: Vec<(crate::tech::Layer, Rect)>,
    leaves: Vec<Point>,
    contacts: Vec<(String, i64)>,
}

impl CentroidPair {
    pub fn validate(&self) -> Result<()> {
        self.unit.validate()?;
        if self.unit.kind != MosKind::HvNmos {
            return Err(Error::Description(format!(
                "CentroidPair {} is drawn for sg13_hv_nmos only",
                self.name
            )));
        }
        if self.units == 0 || !self.units.is_multiple_of(4) {
            return Err(Error::Description(format!(
                "CentroidPair {} needs a multiple of 4 units per device for ABBA over BAAB, not {}",
                self.name, self.units
            )));
        }
        let nets = [&self.gate_a, &self.gate_b, &self.drain_a, &self.drain_b, &self.source];
        for (i, a) in nets.iter().enumerate() {
            if *a == &self.bulk || nets[i + 1..].contains(a) {
                return Err(Error::Description(format!(
                    "CentroidPair {} needs five distinct nets besides the bulk",
                    self.name
                )));
            }
        }
        Ok(())
    }

    /// Device of each unit in the upper row; the lower row is its point image.
    fn upper(&self) -> Vec<Side> {
        (0..self.units)
            .map(|k| if k % 4 == 0 || k % 4 == 3 { Side::A } else { Side::B })
            .collect()
    }

    fn swap(&self, net: &str) -> String {
        let pairs = [(&self.gate_a, &self.gate_b), (&self.drain_a, &self.drain_b)];
        for (a, b) in pairs {
            if net == a {
                return b.clone();
            }
            if net == b {
                return a.clone();
            }
        }
        net.to_string()
    }
}

impl Primitive for CentroidPair {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let ports: Vec<&str> = vec![
            &self.drain_a,
            &self.drain_b,
            &self.gate_a,
            &self.gate_b,
            &self.source,
            &self.bulk,
        ];
        let mut circuit = Circuit::new(&self.name, &ports);
        for (side, drain, gate) in [
            (Side::A, &self.drain_a, &self.gate_a),
            (Side::B, &self.drain_b, &self.gate_b),
        ] {
            for index in 0..self.units {
                circuit.add(Device {
                    name: format!("{}{}", if side == Side::A { "MA" } else { "MB" }, index + 1),
                    mos: self.unit,
                    drain: drain.clone(),
                    gate: gate.clone(),
                    source: self.source.clone(),
                    bulk: self.bulk.clone(),
                });
            }
        }
        add_dummies(&mut circuit, self.unit, &self.bulk, 2 * (self.units + 2) + 4);
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        vec![LeafRequest::mos(&self.unit)]
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let (leaf, unit) = unit_leaf(leaves, leaf_names)?;
        let pattern = self.upper();
        let columns = self.units + 2;
        let px = snap_up(unit.column_pitch() + crate::tech::GRID) / 10 * 10;
        let ah = unit.activ.height();

        // the array centre is the origin in y; twice its x keeps it on the grid
        let centre2 = (columns as i64 - 1) * px + unit.activ.width();
        if centre2 % 10 != 0 {
            return Err(Error::Description(format!(
                "CentroidPair {} has its axis off the grid",
                self.name
            )));
        }
        let centre = centre2 / 2;
        let half_gap = snap_up(unit.poly_below + (rule::GAT_B + 1) / 2);

        // tall gate heads of B reach a second gate line above the first
        let tall_contact = snap_up(unit.band.y1 + rule::M1_B + rule::M1_C1);
        let tall_top = tall_contact + rule::CNT_A + rule::CNT_D;
        let band_b = Rect::new(
            unit.band.x0,
            tall_contact - rule::M1_C1,
            unit.band.x1,
            tall_contact + rule::CNT_A + rule::M1_C1,
        );
        let upper_pitch = snap_up((tall_top + rule::GAT_B + unit.poly_below).max(band_b.y1 + rule::M1_E));

        let row_y = [half_gap, half_gap + upper_pitch];
        let x_of = |c: usize| c as i64 * px;
        let spine: BTreeMap<String, i64> = [
            (self.gate_a.clone(), centre - 2 * LINE_PITCH),
            (self.drain_a.clone(), centre - LINE_PITCH),
            (self.source.clone(), centre),
            (self.drain_b.clone(), centre + LINE_PITCH),
            (self.gate_b.clone(), centre + 2 * LINE_PITCH),
        ]
        .into_iter()
        .collect();

        // ------------------------------------------------------------ upper half
        let mut half = Half::default();
        for (r, &y) in row_y.iter().enumerate() {
            for c in 0..columns {
                let o = Point::new(x_of(c), y);
                half.leaves.push(o);
                let side = if r == 0 && c >= 1 && c <= self.units {
                    Some(pattern[c - 1])
                } else {
                    None
                };
                for finger in &unit.fingers {
                    let (contact, top) = match side {
                        Some(Side::B) => (tall_contact, tall_top),
                        _ => (unit.contact_y, unit.head_top),
                    };
                    half.shapes
                        .push((GATPOLY, Rect::new(finger.x0, ah, finger.x1, top).shifted(o.x, o.y)));
                    let cut = Rect::centred(
                        Point::new(finger.centre().x, contact + rule::CNT_A / 2),
                        rule::CNT_A,
                        rule::CNT_A,
                    );
                    half.shapes.push((CONT, cut.shifted(o.x, o.y)));
                }
            }
        }

        // gate lines of the upper row
        let o = Point::new(0, row_y[0]);
        for (side, band, net) in [(Side::A, unit.band, &self.gate_a), (Side::B, band_b, &self.gate_b)] {
            let heads: Vec<i64> = (1..=self.units).filter(|c| pattern[c - 1] == side).map(x_of).collect();
            let x = spine[net];
            let x0 = (heads.iter().min().unwrap() + band.x0).min(x - VIA_PAD / 2);
            let x1 = (heads.iter().max().unwrap() + band.x1).max(x + VIA_PAD / 2);
            let line = Rect::new(x0, o.y + band.y0, x1, o.y + band.y1);
            half.shapes.push((METAL1, line));
            let at = Point::new(x, line.centre().y);
            stack_shapes(&mut half.shapes, at);
            half.contacts.push((net.clone(), at.y));
        }

        // source and drain tracks of the upper row
        let tracks = unit.tracks();
        let nets = [&self.source, &self.drain_a, &self.drain_b];
        if tracks.len() < nets.len() {
            return Err(Error::Route {
                net: nets[tracks.len()].clone(),
                cause: format!(
                    "a unit of W = {} nm has room for {} Metal2 tracks",
                    self.unit.w,
                    tracks.len()
                ),
            });
        }
        for (k, net) in nets.iter().enumerate() {
            let y = o.y + tracks[k * (tracks.len() - 1) / (nets.len() - 1)];
            let mut xs = vec![spine[*net]];
            for c in 1..=self.units {
                let drain = if pattern[c - 1] == Side::A {
                    &self.drain_a
                } else {
                    &self.drain_b
                };
                for (s, strip) in unit.strips.iter().enumerate() {
                    let terminal = if s % 2 == 0 { &self.source } else { drain };
                    if terminal == *net {
                        let x = x_of(c) + strip.centre().x;
                        half.shapes
                            .push((METAL1, Rect::centred(Point::new(x, y), VIA_PAD, VIA_PAD)));
                        half.shapes
                            .push((VIA1, Rect::centred(Point::new(x, y), rule::V1_A, rule::V1_A)));
                        xs.push(x);
                    }
                }
            }
            let x0 = xs.iter().min().unwrap() - VIA_PAD / 2;
            let x1 = xs.iter().max().unwrap() + VIA_PAD / 2;
            half.shapes
                .push((METAL2, Rect::new(x0, y - LINE_WIDTH / 2, x1, y + LINE_WIDTH / 2)));
            half.shapes
                .push((VIA2, Rect::centred(Point::new(spine[*net], y), rule::VN_A, rule::VN_A)));
            half.contacts.push(((*net).clone(), y));
        }

        // thick oxide, then the ring around both halves
        let tgo_upper = unit
            .tgo
            .shifted(0, row_y[0])
            .union(&unit.tgo.shifted(x_of(columns - 1), row_y[1]));
        let tgo = tgo_upper.union(&reflect(&tgo_upper, centre2));
        let ring = GuardRing::around(TapKind::Substrate, tgo.grown(RING_CLEARANCE));
        let ring_inner = ring.inner;

        // dummies of the upper half, shorted and strapped to the ring
        for (r, &y) in row_y.iter().enumerate() {
            for c in 0..columns {
                if r == 0 && c >= 1 && c <= self.units {
                    continue;
                }
                let low = unit.strips.iter().map(|s| s.y0).min().unwrap();
                let blob = Rect::new(unit.metal_left, low, unit.metal_right, unit.band.y1).shifted(x_of(c), y);
                half.shapes.push((METAL1, blob));
                let middle = blob.centre();
                let bar = match c {
                    0 => Some((ring_inner.x0, blob.x0)),
                    _ if c == columns - 1 => Some((blob.x1, ring_inner.x1)),
                    _ => None,
                };
                if let Some((x0, x1)) = bar {
                    let rect = Rect::new(x0, middle.y - BAR_WIDTH / 2, x1, middle.y + BAR_WIDTH / 2);
                    half.shapes.push((METAL1, rect));
                }
                if r == 1 {
                    half.shapes.push((
                        METAL1,
                        Rect::new(
                            middle.x - BAR_WIDTH / 2,
                            blob.y1,
                            middle.x + BAR_WIDTH / 2,
                            ring_inner.y1,
                        ),
                    ));
                }
            }
        }

        // ------------------------------------------------------------ both halves
        let mut cell = Cell::new(&self.name);
        for origin in &half.leaves {
            let at = origin.shifted(unit.leaf_offset.x, unit.leaf_offset.y);
            cell.place(leaf, Placement::at(at));
            cell.place(
                leaf,
                Placement {
                    origin: Point::new(centre2 - at.x, -at.y),
                    orientation: Orientation::R180,
                },
            );
        }
        for (layer, rect) in &half.shapes {
            cell.rect(*layer, *rect);
            cell.rect(*layer, reflect(rect, centre2));
        }
        cell.rect(THICKGATEOX, tgo);
        let ring_metal = ring.draw(&mut cell)?;

        // spines over both halves, leaving at the top
        let mut span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
        for (net, y) in &half.contacts {
            for (n, v) in [(net.clone(), *y), (self.swap(net), -*y)] {
                let entry = span.entry(n).or_insert((i64::MAX, i64::MIN));
                entry.0 = entry.0.min(v - VIA_PAD / 2);
                entry.1 = entry.1.max(v + VIA_PAD / 2);
            }
        }
        let top = ring_metal.outer.y1 + PIN_LENGTH;
        for (net, x) in &spine {
            let (low, high) = span[net];
            cell.rect(METAL3, Rect::new(x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, high));
            cell.rect(METAL3, Rect::new(x - LINE_WIDTH / 2, high, x + LINE_WIDTH / 2, top));
            cell.pin(
                net,
                M3,
                Rect::new(x - LINE_WIDTH / 2, ring_metal.outer.y1, x + LINE_WIDTH / 2, top),
                PortUse::Signal,
            );
        }
        cell.pin(&self.bulk, M1, ring.sides()[0], PortUse::Ground);

        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}

/// Point image through the array centre, which lies at (centre2 / 2, 0).
fn reflect(rect: &Rect, centre2: i64) -> Rect {
    Rect::new(centre2 - rect.x1, -rect.y1, centre2 - rect.x0, -rect.y0)
}

fn stack_shapes(shapes: &mut Vec<(crate::tech::Layer, Rect)>, at: Point) {
    let mut cell = Cell::new("stack");
    via_stack(&mut cell, at);
    shapes.extend(cell.shapes);
}
