// ----------------------------------------------------------------------------
// unit_array.rs    rows of equal MOS units with dummies and ring
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Circuit, Device, Mos};
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::{add_dummies, made, Primitive};
use crate::tech::{rule, MosKind, ACTIV, CONT, GATPOLY, M1, M3, METAL1, METAL2, METAL3, PSD, THICKGATEOX, VIA1, VIA2};

/// Equal hv NMOS or PMOS units in `rows` by `columns`, a dummy at each row end, a dummy row above
/// and below, all inside one tap ring. `drains` holds one net per active unit,
/// row by row from the bottom, and `sources` likewise, or nothing when every
/// unit's source is on `source`. `ports` lists every net once in the subcircuit's order.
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
        add_dummies(
            &mut circuit,
            self.unit,
            &self.bulk,
            2 * (self.columns + 2) + 2 * self.rows,
        );
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        vec![LeafRequest::mos(&self.unit)]
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let (leaf, unit) = unit_leaf(leaves, leaf_names)?;
        let (px, py) = (unit.column_pitch(), unit.row_pitch());
        let (all_rows, all_columns) = (self.rows + 2, self.columns + 2);
        let active = |r: usize, c: usize| r >= 1 && r <= self.rows && c >= 1 && c <= self.columns;
        let origin = |r: usize, c: usize| Point::new(c as i64 * px, r as i64 * py);
        let mut cell = Cell::new(&self.name);

        // units and their gate heads
        for r in 0..all_rows {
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

        // one thick-oxide region for the whole array
        let last = origin(all_rows - 1, all_columns - 1);
        let tgo = unit.tgo.union(&unit.tgo.shifted(last.x, last.y));
        cell.rect(THICKGATEOX, tgo);

        // one p+ implant over every PMOS unit and its gate head
        if self.unit.kind == MosKind::HvPmos {
            let implant = shift_of(leaf, &PSD)?;
            let margin = (unit.activ.y0 - implant.y0) - unit.poly_below;
            let top = last.y + unit.head_top + margin;
            let region = implant.union(&implant.shifted(last.x, last.y));
            cell.rect(PSD, Rect::new(region.x0, region.y0, region.x1, region.y1.max(top)));
        }

        // ring
        let tap = match self.unit.kind {
            MosKind::HvNmos => TapKind::Substrate,
            MosKind::HvPmos => TapKind::Well,
        };
        let ring = GuardRing::around(tap, tgo.grown(RING_CLEARANCE));
        let ring_metal = ring.draw(&mut cell)?;

        // dummies shorted to the bulk and strapped to the ring
        for r in 0..all_rows {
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
                } else if r == all_rows - 1 {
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
        let band_left = origin(1, 1).x + unit.band.x0 + VIA_PAD / 2;
        let band_right = origin(1, self.columns).x + unit.band.x1 - VIA_PAD / 2;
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
        for r in 1..=self.rows {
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
        for r in 1..=self.rows {
            let row_nets = self.distinct(
                ((r - 1) * self.columns..r * self.columns)
                    .flat_map(|index| [self.source_of(index).clone(), self.drains[index].clone()]),
            );
            if row_nets.len() > tracks.len() {
                return Err(Error::Route {
                    net: row_nets[tracks.len()].clone(),
                    cause: format!(
                        "row {r} needs {} Metal2 tracks but a unit of W = {} nm has room for {}",
                        row_nets.len(),
                        self.unit.w,
                        tracks.len()
                    ),
                });
            }
            for (k, net) in row_nets.iter().enumerate() {
                let index = if row_nets.len() == 1 {
                    tracks.len() / 2
                } else {
                    k * (tracks.len() - 1) / (row_nets.len() - 1)
                };
                let y = origin(r, 0).y + tracks[index];
                let mut xs = vec![spine_x[net]];
                for c in 1..=self.columns {
                    let o = origin(r, c);
                    let index = (r - 1) * self.columns + c - 1;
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
