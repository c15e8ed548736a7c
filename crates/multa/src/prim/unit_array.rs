// ----------------------------------------------------------------------------
// unit_array.rs    rows of equal MOS units with dummies and ring
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Circuit, Device, Mos};
use crate::prim::guard_ring::{spread, GuardRing, TapKind};
use crate::prim::{add_dummies, made, Primitive};
use crate::tech::{rule, MosKind, ACTIV, CONT, GATPOLY, M1, M3, METAL1, METAL2, METAL3, PSD, THICKGATEOX, VIA1, VIA2};

/// Equal hv NMOS or PMOS units in `rows` by `columns` with a dummy at each
/// row end, inside one tap ring. Two rows or more also get a dummy row below
/// and above and a tap row of the ring's kind between their halves. `drains`
/// holds one net per active unit, row by row from the bottom, and `sources`
/// likewise, or nothing when every unit's source is on `source`. `ports`
/// lists every net once in the subcircuit's order.
#[derive(Clone, Debug)]
pub struct UnitArray {
    pub name: String,
    pub unit: Mos,
    pub rows: usize,
    pub columns: usize,
    pub gate: String,
    pub source: String,
    pub drains: Vec<String>,
    pub sources: Vec<String>,
    pub bulk: String,
    pub ports: Vec<String>,
}

// ---------------------------------------------------------------- drawing rules

/// Metal pad around one via, with the end-of-line enclosure on every side.
pub(crate) const VIA_PAD: i64 = rule::V1_A + 2 * rule::V1_C1;
pub(crate) const LINE_WIDTH: i64 = 300;
pub(crate) const LINE_PITCH: i64 = LINE_WIDTH + rule::MN_B;
/// Lift of the gate contact above Activ: Cont.e, and Metal1 space to the drain strips.
pub(crate) const CONTACT_LIFT: i64 = max(rule::CNT_E, rule::M1_B + rule::M1_C1);
pub(crate) const RING_CLEARANCE: i64 = 600;
pub(crate) const PIN_LENGTH: i64 = 1000;
pub(crate) const BAR_WIDTH: i64 = 500;

const fn max(a: i64, b: i64) -> i64 {
    if a > b {
        a
    } else {
        b
    }
}

/// Geometry of one unit relative to the lower left corner of its Activ.
pub(crate) struct UnitShape {
    pub(crate) activ: Rect,
    pub(crate) strips: Vec<Rect>,
    pub(crate) fingers: Vec<Rect>,
    pub(crate) tgo: Rect,
    pub(crate) leaf_offset: Point,
    pub(crate) metal_left: i64,
    pub(crate) metal_right: i64,
    pub(crate) band: Rect,
    pub(crate) contact_y: i64,
    pub(crate) head_top: i64,
    pub(crate) poly_below: i64,
}

impl UnitShape {
    pub(crate) fn of(leaf: &Leaf) -> Result<UnitShape> {
        let activ = leaf.extent(&ACTIV)?;
        let shift = |r: &Rect| r.shifted(-activ.x0, -activ.y0);
        let strips: Vec<Rect> = leaf.rects(&METAL1).iter().map(shift).collect();
        let fingers: Vec<Rect> = leaf.rects(&GATPOLY).iter().map(shift).collect();
        if strips.len() != fingers.len() + 1 {
            return Err(Error::Leaf {
                name: leaf.name.clone(),
                cause: format!("{} Metal1 strips for {} gate fingers", strips.len(), fingers.len()),
            });
        }
        let tgo = shift(&leaf.extent(&THICKGATEOX)?);
        let activ = shift(&activ);

        let metal_left = strips
            .iter()
            .map(|s| s.x0.min(s.centre().x - VIA_PAD / 2))
            .min()
            .unwrap();
        let metal_right = strips
            .iter()
            .map(|s| s.x1.max(s.centre().x + VIA_PAD / 2))
            .max()
            .unwrap();
        let contact_y = activ.y1 + snap_up(CONTACT_LIFT);
        let head_top = contact_y + rule::CNT_A + rule::CNT_D;
        let band = Rect::new(
            fingers.first().unwrap().x0,
            contact_y - rule::M1_C1,
            fingers.last().unwrap().x1,
            contact_y + rule::CNT_A + rule::M1_C1,
        );
        let poly_below = fingers.iter().map(|f| activ.y0 - f.y0).max().unwrap();
        Ok(UnitShape {
            activ,
            strips,
            fingers,
            tgo,
            leaf_offset: Point::new(-leaf.extent(&ACTIV)?.x0, -leaf.extent(&ACTIV)?.y0),
            metal_left,
            metal_right,
            band,
            contact_y,
            head_top,
            poly_below,
        })
    }

    pub(crate) fn column_pitch(&self) -> i64 {
        let by_activ = self.activ.width() + rule::ACT_B;
        let by_metal = (self.metal_right - self.metal_left) + rule::M1_E;
        snap_up(by_activ.max(by_metal))
    }

    pub(crate) fn row_pitch(&self) -> i64 {
        let by_poly = self.head_top + rule::GAT_B + self.poly_below;
        let by_metal = self.band.y1 + rule::M1_E;
        snap_up(by_poly.max(by_metal))
    }

    /// Centres of the Metal2 tracks that cross the unit over its Activ.
    pub(crate) fn tracks(&self) -> Vec<i64> {
        let low = snap_up(self.activ.y0 + LINE_WIDTH / 2 + rule::MN_B / 2);
        let gate_pad_bottom = self.band.centre().y - VIA_PAD / 2;
        let high =
            snap_down((gate_pad_bottom - rule::MN_B - LINE_WIDTH / 2).min(self.band.y0 - rule::M1_B - VIA_PAD / 2));
        if high < low {
            return Vec::new();
        }
        (0..=((high - low) / LINE_PITCH))
            .map(|k| low + k * LINE_PITCH)
            .collect()
    }
}

// ---------------------------------------------------------------- rows ------

/// Height of the tap row's Activ and Metal1, as the ring's sides.
pub(crate) const TAP_WIDTH: i64 = crate::prim::guard_ring::DEFAULT_WIDTH;

/// Top of a PMOS unit's pSD, which covers the gate head as it covers the poly end below.
fn implant_top(unit: &UnitShape, implant: &Rect) -> i64 {
    let margin = (unit.activ.y0 - implant.y0) - unit.poly_below;
    implant.y1.max(unit.head_top + margin)
}

/// Vertical places of an array's unit rows and of its tap row. One row of
/// units has no dummy rows. Two rows or more have a dummy row below and above
/// and a tap row after the lower half of the active rows, which is the centre
/// line for an even count.
struct RowPlan {
    /// Unit rows, dummy rows included.
    all: usize,
    /// First row of active units.
    first: usize,
    rows: usize,
    /// Origin y of each unit row.
    y: Vec<i64>,
    /// The last unit row below the tap row, and the tap row's Activ from y0 to y1.
    tap: Option<(usize, i64, i64)>,
}

impl RowPlan {
    fn new(unit: &UnitShape, implant: Option<&Rect>, rows: usize) -> RowPlan {
        let pitch = unit.row_pitch();
        if rows == 1 {
            return RowPlan {
                all: 1,
                first: 0,
                rows,
                y: vec![0],
                tap: None,
            };
        }

        // tap Activ above the lower row: clear of its oxide, gate line, heads and implant
        let mut bottom = (unit.tgo.y1 + rule::TGO_B)
            .max(unit.band.y1 + rule::M1_E)
            .max(unit.head_top + rule::GAT_D);
        bottom = match implant {
            None => bottom.max(unit.head_top + rule::PSD_C),
            Some(implant) => bottom.max(implant_top(unit, implant) + rule::PSD_D1),
        };
        let bottom = snap_up(bottom);
        let top = bottom + TAP_WIDTH;

        // next row's origin: its oxide, strips, poly ends and implant clear of the tap
        let strips_low = unit.strips.iter().map(|s| s.y0).min().unwrap_or(unit.activ.y0);
        let mut next = pitch
            .max(top + rule::TGO_B - unit.tgo.y0)
            .max(unit.tgo.y1 + rule::TGO_E - unit.tgo.y0)
            .max(top + rule::M1_E - strips_low)
            .max(top + rule::GAT_D + unit.poly_below)
            .max(top + rule::ACT_B - unit.activ.y0);
        next = match implant {
            None => next.max(top + rule::PSD_C + rule::PSD_D.max(unit.poly_below)),
            Some(implant) => next.max(top + rule::PSD_D1 - implant.y0),
        };
        let next = snap_up(next);

        let all = rows + 2;
        let below = rows / 2;
        let y = (0..all)
            .map(|r| r as i64 * pitch + if r > below { next - pitch } else { 0 })
            .collect::<Vec<i64>>();
        RowPlan {
            all,
            first: 1,
            rows,
            tap: Some((below, y[below] + bottom, y[below] + top)),
            y,
        }
    }

    fn is_active(&self, r: usize) -> bool {
        r >= self.first && r < self.first + self.rows
    }

    fn active(&self) -> std::ops::Range<usize> {
        self.first..self.first + self.rows
    }

    /// Unit rows from the lowest to the highest, one span below the tap row and one above it.
    fn blocks(&self) -> Vec<(usize, usize)> {
        match self.tap {
            None => vec![(0, self.all - 1)],
            Some((below, _, _)) => vec![(0, below), (below + 1, self.all - 1)],
        }
    }
}

// ---------------------------------------------------------------- array -----

impl UnitArray {
    pub fn validate(&self) -> Result<()> {
        self.unit.validate()?;
        if self.rows == 0 || self.columns == 0 {
            return Err(Error::Description(format!(
                "UnitArray {} needs at least one row and one column",
                self.name
            )));
        }
        if !self.sources.is_empty() && self.sources.len() != self.drains.len() {
            return Err(Error::Description(format!(
                "UnitArray {} has {} source nets for {} drain nets",
                self.name,
                self.sources.len(),
                self.drains.len()
            )));
        }
        if !self.sources.is_empty() && !self.sources.contains(&self.source) {
            return Err(Error::Description(format!(
                "UnitArray {} has its source net {} on no unit",
                self.name, self.source
            )));
        }
        let nets = self.distinct(self.drains.iter().chain(&self.sources).cloned().chain([
            self.gate.clone(),
            self.source.clone(),
            self.bulk.clone(),
        ]));
        let mut listed = self.ports.clone();
        listed.sort();
        listed.dedup();
        let mut wanted = nets.clone();
        wanted.sort();
        if listed != wanted || self.ports.len() != nets.len() {
            return Err(Error::Description(format!(
                "UnitArray {} lists ports {:?} for nets {:?}",
                self.name, self.ports, nets
            )));
        }
        if self.drains.len() != self.rows * self.columns {
            return Err(Error::Description(format!(
                "UnitArray {} has {} drain nets for {} units",
                self.name,
                self.drains.len(),
                self.rows * self.columns
            )));
        }
        Ok(())
    }

    fn distinct(&self, nets: impl IntoIterator<Item = String>) -> Vec<String> {
        let mut list: Vec<String> = Vec::new();
        for net in nets {
            if !list.contains(&net) {
                list.push(net);
            }
        }
        list
    }

    /// Two at each row's ends, and for two rows or more a dummy row below and above.
    fn dummies(&self) -> usize {
        if self.rows == 1 {
            2
        } else {
            2 * (self.columns + 2) + 2 * self.rows
        }
    }

    /// Source net of unit `index`, counted like `drains`.
    fn source_of(&self, index: usize) -> &String {
        self.sources.get(index).unwrap_or(&self.source)
    }

    /// Nets that get a Metal3 spine: gate, source, the drains and the other sources.
    fn spine_nets(&self) -> Vec<String> {
        let mut nets = vec![self.gate.clone(), self.source.clone()];
        nets.extend(self.drains.iter().cloned());
        nets.extend(self.sources.iter().cloned());
        self.distinct(nets)
    }
}

impl Primitive for UnitArray {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let mut circuit = Circuit {
            name: self.name.clone(),
            ports: self.ports.clone(),
            ..Default::default()
        };

        for (index, drain) in self.drains.iter().enumerate() {
            circuit.add(Device {
                name: format!("M{}", index + 1),
                mos: self.unit,
                drain: drain.clone(),
                gate: self.gate.clone(),
                source: self.source_of(index).clone(),
                bulk: self.bulk.clone(),
            });
        }
        add_dummies(&mut circuit, self.unit, &self.bulk, self.dummies());
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        vec![LeafRequest::mos(&self.unit)]
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let (leaf, unit) = unit_leaf(leaves, leaf_names)?;
        let implant = match self.unit.kind {
            MosKind::HvNmos => None,
            MosKind::HvPmos => Some(shift_of(leaf, &PSD)?),
        };
        let plan = RowPlan::new(&unit, implant.as_ref(), self.rows);
        let px = unit.column_pitch();
        let all_columns = self.columns + 2;
        let active = |r: usize, c: usize| plan.is_active(r) && c >= 1 && c <= self.columns;
        let origin = |r: usize, c: usize| Point::new(c as i64 * px, plan.y[r]);
        let index = |r: usize, c: usize| (r - plan.first) * self.columns + c - 1;
        let mut cell = Cell::new(&self.name);

        // units and their gate heads
        for r in 0..plan.all {
            for c in 0..all_columns {
                let o = origin(r, c);
                cell.place(leaf, Placement::at(o.shifted(unit.leaf_offset.x, unit.leaf_offset.y)));
                for finger in &unit.fingers {
                    let head = Rect::new(finger.x0, unit.activ.y1, finger.x1, unit.head_top);
                    cell.rect(GATPOLY, head.shifted(o.x, o.y));
                    let contact = Rect::centred(
                        Point::new(finger.centre().x, unit.contact_y + rule::CNT_A / 2),
                        rule::CNT_A,
                        rule::CNT_A,
                    );
                    cell.rect(CONT, contact.shifted(o.x, o.y));
                }
            }
        }

        // thick oxide and, in PMOS, one p+ implant over the units and their gate heads, split at the tap row
        let last_column = origin(0, all_columns - 1).x;
        let mut tgo_all: Option<Rect> = None;
        for (low, high) in plan.blocks() {
            let tgo = unit
                .tgo
                .shifted(0, plan.y[low])
                .union(&unit.tgo.shifted(last_column, plan.y[high]));
            cell.rect(THICKGATEOX, tgo);
            tgo_all = Some(tgo_all.map_or(tgo, |all| all.union(&tgo)));
            if let Some(implant) = &implant {
                let region = implant
                    .shifted(0, plan.y[low])
                    .union(&implant.shifted(last_column, plan.y[high]));
                let top = plan.y[high] + implant_top(&unit, implant);
                cell.rect(PSD, Rect::new(region.x0, region.y0, region.x1, region.y1.max(top)));
            }
        }
        let tgo = tgo_all.expect("an array has at least one row");

        // ring
        let tap = match self.unit.kind {
            MosKind::HvNmos => TapKind::Substrate,
            MosKind::HvPmos => TapKind::Well,
        };
        let ring = GuardRing::around(tap, tgo.grown(RING_CLEARANCE));
        let ring_metal = ring.draw(&mut cell)?;

        // tap row across the ring, its Activ and Metal1 merged with the ring's sides
        if let Some((_, y0, y1)) = plan.tap {
            let outer = ring_metal.outer;
            let row = Rect::new(outer.x0, y0, outer.x1, y1);
            cell.rect(ACTIV, row);
            cell.rect(METAL1, row);
            if tap == TapKind::Substrate {
                cell.rect(PSD, row.grown(rule::PSD_C1.max(rule::PSD_C)));
            }
            let pitch = rule::CNT_A + rule::CNT_B;
            let y = snap_down((y0 + y1) / 2);
            for x in spread(ring.inner.x0 + pitch / 2, ring.inner.x1 - pitch / 2, pitch) {
                cell.rect(CONT, Rect::centred(Point::new(x, y), rule::CNT_A, rule::CNT_A));
            }
        }

        // dummies shorted to the bulk and strapped to the ring
        for r in 0..plan.all {
            for c in 0..all_columns {
                if active(r, c) {
                    continue;
                }
                let o = origin(r, c);
                let low = unit.strips.iter().map(|s| s.y0).min().unwrap();
                let blob = Rect::new(unit.metal_left, low, unit.metal_right, unit.band.y1).shifted(o.x, o.y);
                cell.rect(METAL1, blob);
                let middle = blob.centre();
                if c == 0 {
                    cell.rect(
                        METAL1,
                        Rect::new(
                            ring_metal.inner.x0,
                            middle.y - BAR_WIDTH / 2,
                            blob.x0,
                            middle.y + BAR_WIDTH / 2,
                        ),
                    );
                } else if c == all_columns - 1 {
                    cell.rect(
                        METAL1,
                        Rect::new(
                            blob.x1,
                            middle.y - BAR_WIDTH / 2,
                            ring_metal.inner.x1,
                            middle.y + BAR_WIDTH / 2,
                        ),
                    );
                }
                if plan.is_active(r) {
                    continue;
                }
                if r == 0 {
                    cell.rect(
                        METAL1,
                        Rect::new(
                            middle.x - BAR_WIDTH / 2,
                            ring_metal.inner.y0,
                            middle.x + BAR_WIDTH / 2,
                            blob.y0,
                        ),
                    );
                } else {
                    cell.rect(
                        METAL1,
                        Rect::new(
                            middle.x - BAR_WIDTH / 2,
                            blob.y1,
                            middle.x + BAR_WIDTH / 2,
                            ring_metal.inner.y1,
                        ),
                    );
                }
            }
        }

        // spines on Metal3, one for each net, symmetric about the array's centre line
        let nets = self.spine_nets();
        let band_left = origin(plan.first, 1).x + unit.band.x0 + VIA_PAD / 2;
        let band_right = origin(plan.first, self.columns).x + unit.band.x1 - VIA_PAD / 2;
        let centre = snap_down((band_left + band_right) / 2);
        let first = centre - (nets.len() as i64 - 1) * LINE_PITCH / 2;
        let last = first + (nets.len() as i64 - 1) * LINE_PITCH;
        if first < band_left || last > band_right {
            let room = ((band_right - band_left).max(0) / LINE_PITCH + 1) as usize;
            return Err(Error::Route {
                net: nets[room.min(nets.len() - 1)].clone(),
                cause: format!(
                    "{} nets need Metal3 spines but the array has room for {}",
                    nets.len(),
                    room
                ),
            });
        }
        let spine_x: BTreeMap<String, i64> = nets
            .iter()
            .enumerate()
            .map(|(k, net)| (net.clone(), first + k as i64 * LINE_PITCH))
            .collect();
        let mut spine_low: BTreeMap<String, i64> = BTreeMap::new();

        // gate band and its drop to the gate spine, row by row
        let gx = spine_x[&self.gate];
        for r in plan.active() {
            let left = origin(r, 1);
            let right = origin(r, self.columns);
            let band = Rect::new(
                left.x + unit.band.x0,
                left.y + unit.band.y0,
                right.x + unit.band.x1,
                left.y + unit.band.y1,
            );
            cell.rect(METAL1, band);
            let at = Point::new(gx, band.centre().y);
            via_stack(&mut cell, at);
            let low = spine_low.entry(self.gate.clone()).or_insert(i64::MAX);
            *low = (*low).min(at.y - VIA_PAD / 2);
        }

        // source and drain lines on Metal2
        let tracks = unit.tracks();
        for r in plan.active() {
            let row_nets = self.distinct(
                (index(r, 1)..=index(r, self.columns))
                    .flat_map(|index| [self.source_of(index).clone(), self.drains[index].clone()]),
            );
            if row_nets.len() > tracks.len() {
                return Err(Error::Route {
                    net: row_nets[tracks.len()].clone(),
                    cause: format!(
                        "row {} needs {} Metal2 tracks but a unit of W = {} nm has room for {}",
                        r - plan.first + 1,
                        row_nets.len(),
                        self.unit.w,
                        tracks.len()
                    ),
                });
            }
            for (k, net) in row_nets.iter().enumerate() {
                let track = if row_nets.len() == 1 {
                    tracks.len() / 2
                } else {
                    k * (tracks.len() - 1) / (row_nets.len() - 1)
                };
                let y = origin(r, 0).y + tracks[track];
                let mut xs = vec![spine_x[net]];
                for c in 1..=self.columns {
                    let o = origin(r, c);
                    let index = index(r, c);
                    for (s, strip) in unit.strips.iter().enumerate() {
                        let terminal = if s % 2 == 0 {
                            self.source_of(index)
                        } else {
                            &self.drains[index]
                        };
                        if terminal == net {
                            let x = o.x + strip.centre().x;
                            cell.rect(METAL1, Rect::centred(Point::new(x, y), VIA_PAD, VIA_PAD));
                            cell.rect(VIA1, Rect::centred(Point::new(x, y), rule::V1_A, rule::V1_A));
                            xs.push(x);
                        }
                    }
                }
                let mut x0 = xs.iter().min().unwrap() - VIA_PAD / 2;
                let mut x1 = xs.iter().max().unwrap() + VIA_PAD / 2;

                // a net of one unit beside its spine, lengthened both ways to the Metal2 minimum area
                let short = snap_up((rule::area::MN_D + LINE_WIDTH - 1) / LINE_WIDTH) - (x1 - x0);
                if short > 0 {
                    x0 -= snap_up(short / 2);
                    x1 += snap_up(short - snap_up(short / 2));
                }
                cell.rect(METAL2, Rect::new(x0, y - LINE_WIDTH / 2, x1, y + LINE_WIDTH / 2));
                cell.rect(VIA2, Rect::centred(Point::new(spine_x[net], y), rule::VN_A, rule::VN_A));
                let low = spine_low.entry(net.clone()).or_insert(i64::MAX);
                *low = (*low).min(y - VIA_PAD / 2);
            }
        }

        // spines up to the ports, or down into the ring for the bulk net
        let ring_top = ring_metal.outer.y1 - ring.width / 2;
        for net in &nets {
            let x = spine_x[net];
            let low = *spine_low.get(net).ok_or_else(|| Error::Route {
                net: net.clone(),
                cause: "no unit terminal reaches its spine".into(),
            })?;
            if *net == self.bulk {
                via_stack(&mut cell, Point::new(x, ring_top));
                cell.rect(
                    METAL3,
                    Rect::new(x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, ring_top + VIA_PAD / 2),
                );
            } else {
                let top = ring_metal.outer.y1 + PIN_LENGTH;
                cell.rect(METAL3, Rect::new(x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, top));
                cell.pin(
                    net,
                    M3,
                    Rect::new(x - LINE_WIDTH / 2, ring_metal.outer.y1, x + LINE_WIDTH / 2, top),
                    PortUse::Signal,
                );
            }
        }

        // bulk port on the ring
        let usage = match tap {
            TapKind::Substrate => PortUse::Ground,
            TapKind::Well => PortUse::Power,
        };
        cell.pin(&self.bulk, M1, ring.sides()[0], usage);

        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}

/// The one MOS leaf of a primitive and the shape of its unit.
pub(crate) fn unit_leaf<'a>(
    leaves: &'a BTreeMap<String, Leaf>,
    leaf_names: &[String],
) -> Result<(&'a Leaf, UnitShape)> {
    let name = leaf_names
        .first()
        .ok_or_else(|| Error::Description("no MOS leaf was requested".into()))?;
    let leaf = made(leaves, name)?;
    Ok((leaf, UnitShape::of(leaf)?))
}

/// Extent of one leaf layer relative to the lower left corner of its Activ.
pub(crate) fn shift_of(leaf: &Leaf, layer: &crate::tech::Layer) -> Result<Rect> {
    let activ = leaf.extent(&ACTIV)?;
    Ok(leaf.extent(layer)?.shifted(-activ.x0, -activ.y0))
}

/// Via1 and Via2 with a Metal2 pad, on Metal1 that already encloses Via1.
/// The pad is widened along x to the Metal2 minimum area.
pub(crate) fn via_stack(cell: &mut Cell, at: Point) {
    let width = snap_up((rule::area::MN_D + VIA_PAD - 1) / VIA_PAD).max(VIA_PAD);
    cell.rect(VIA1, Rect::centred(at, rule::V1_A, rule::V1_A));
    cell.rect(METAL2, Rect::centred(at, width, VIA_PAD));
    cell.rect(VIA2, Rect::centred(at, rule::VN_A, rule::VN_A));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;

    fn array(sources: &[&str]) -> UnitArray {
        UnitArray {
            name: "a".into(),
            unit: Mos::new("sg13_hv_nmos", 5_000, 1_000).unwrap(),
            rows: 1,
            columns: 2,
            gate: "G".into(),
            source: "VSS".into(),
            drains: vec!["D1".into(), "D2".into()],
            sources: sources.iter().map(|s| s.to_string()).collect(),
            bulk: "VSS".into(),
            ports: ["D1", "D2", "S2", "G", "VSS"].iter().map(|p| p.to_string()).collect(),
        }
    }

    /// A one-finger leaf with the shapes of the kit's nmosHV or pmosHV at W/L 10/1 um.
    fn leaves(kind: MosKind) -> (BTreeMap<String, Leaf>, Vec<String>) {
        let mut shapes = vec![
            (ACTIV, Rect::new(0, 0, 1_680, 10_000)),
            (METAL1, Rect::new(70, 0, 330, 10_000)),
            (METAL1, Rect::new(1_350, 0, 1_610, 10_000)),
            (GATPOLY, Rect::new(340, -180, 1_340, 10_180)),
        ];
        match kind {
            MosKind::HvNmos => shapes.push((THICKGATEOX, Rect::new(-270, -520, 1_950, 10_520))),
            MosKind::HvPmos => {
                shapes.push((THICKGATEOX, Rect::new(-620, -620, 2_300, 10_620)));
                shapes.push((PSD, Rect::new(-180, -400, 1_860, 10_400)));
            }
        }
        let leaf = Leaf {
            name: "mos".into(),
            structure: gds21::GdsStruct::new("mos"),
            polygons: shapes
                .iter()
                .map(|(layer, rect)| (layer.layer, layer.datatype, rect.corners()))
                .collect(),
        };
        (BTreeMap::from([(leaf.name.clone(), leaf)]), vec!["mos".into()])
    }

    fn drawn(model: &str, rows: usize, columns: usize) -> (UnitArray, Cell) {
        let array = UnitArray {
            name: "a".into(),
            unit: Mos::new(model, 10_000, 1_000).unwrap(),
            rows,
            columns,
            gate: "G".into(),
            source: "S".into(),
            drains: vec!["D".into(); columns * rows],
            sources: Vec::new(),
            bulk: "B".into(),
            ports: ["D", "G", "S", "B"].iter().map(|p| p.to_string()).collect(),
        };
        let (leaves, names) = leaves(array.unit.kind);
        let cell = array.layout(&leaves, &names).unwrap();
        (array, cell)
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|(l, _)| *l == layer)
            .map(|(_, r)| *r)
            .collect()
    }

    /// Farthest distance from a point of any unit's Activ to the nearest tap Activ, on a 100 nm raster.
    fn farthest_from_a_tap(cell: &Cell) -> i64 {
        let taps = on(cell, ACTIV);
        let mut farthest = 0;
        for instance in &cell.instances {
            let activ =
                Rect::new(0, 0, 1_680, 10_000).shifted(instance.placement.origin.x, instance.placement.origin.y);
            for x in (activ.x0..=activ.x1).step_by(100) {
                for y in (activ.y0..=activ.y1).step_by(100) {
                    let nearest = taps
                        .iter()
                        .map(|t| {
                            let dx = (t.x0 - x).max(x - t.x1).max(0) as f64;
                            let dy = (t.y0 - y).max(y - t.y1).max(0) as f64;
                            dx.hypot(dy) as i64
                        })
                        .min()
                        .unwrap();
                    farthest = farthest.max(nearest);
                }
            }
        }
        farthest
    }

    #[test]
    fn one_row_has_end_dummies_only() {
        let (array, cell) = drawn("sg13_hv_nmos", 1, 3);
        assert_eq!(cell.instances.len(), 5);
        let circuit = array.circuit().unwrap();
        assert_eq!(circuit.devices.iter().filter(|d| d.name.starts_with('D')).count(), 2);
        assert_eq!(on(&cell, THICKGATEOX).len(), 1);
        assert_eq!(on(&cell, ACTIV).len(), 4, "ring sides only");
    }

    #[test]
    fn two_rows_get_a_tap_row_between_their_halves() {
        for (model, kind) in [("sg13_hv_nmos", MosKind::HvNmos), ("sg13_hv_pmos", MosKind::HvPmos)] {
            let (array, cell) = drawn(model, 2, 16);
            assert_eq!(cell.instances.len(), 4 * 18);
            let circuit = array.circuit().unwrap();
            assert_eq!(circuit.devices.iter().filter(|d| d.name.starts_with('D')).count(), 40);

            // the tap row spans the ring and joins its Metal1, halfway up the ring
            let ring = cell.rings[0].outer();
            let sides = cell.rings[0].sides();
            let row = *on(&cell, ACTIV)
                .iter()
                .find(|r| !sides.contains(r) && r.width() == ring.width())
                .unwrap();
            assert_eq!(row.height(), TAP_WIDTH);
            assert!(on(&cell, METAL1).contains(&row), "{model}");
            assert_eq!(row.centre().y - ring.y0, ring.y1 - row.centre().y, "{model}");

            // thick oxide split into two, each clear of the tap row by TGO.b and apart by TGO.e
            let mut oxide = on(&cell, THICKGATEOX);
            oxide.sort();
            assert_eq!(oxide.len(), 2, "{model}");
            assert!(row.y0 - oxide[0].y1 >= rule::TGO_B && oxide[1].y0 - row.y1 >= rule::TGO_B);
            assert!(oxide[1].y0 - oxide[0].y1 >= rule::TGO_E);

            // the p+ implant stays off the n-tap, or covers the p-tap
            let implant = on(&cell, PSD);
            match kind {
                MosKind::HvNmos => assert!(implant.iter().any(|r| r.contains(&row))),
                MosKind::HvPmos => {
                    assert!(implant
                        .iter()
                        .all(|r| r.y1 + rule::PSD_D1 <= row.y0 || r.y0 - rule::PSD_D1 >= row.y1))
                }
            }

            // LU.a and LU.b, 20 um, where the farthest Activ lies about 11 um from a tap
            let farthest = farthest_from_a_tap(&cell);
            assert!(farthest <= rule::LU_B, "{model}: {farthest} nm from a tap");
            assert!(
                farthest > 11_000,
                "{model}: {farthest} nm, the ring's sides are too near to test"
            );
        }
    }

    #[test]
    fn unit_sources_reach_the_circuit() {
        let circuit = array(&["VSS", "S2"]).circuit().unwrap();
        let sources: Vec<&str> = circuit.devices[..2].iter().map(|d| d.source.as_str()).collect();
        assert_eq!(sources, ["VSS", "S2"]);
    }

    #[test]
    fn source_counts_and_unused_source_are_refused() {
        let error = array(&["S2"]).validate().unwrap_err();
        assert!(
            error.to_string().contains("has 1 source nets for 2 drain nets"),
            "{error}"
        );
        let error = array(&["S2", "S2"]).validate().unwrap_err();
        assert!(
            error.to_string().contains("has its source net VSS on no unit"),
            "{error}"
        );
    }
}
