// ----------------------------------------------------------------------------
// stack.rs    series chain of long MOS units with ring
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{snap_up, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Circuit, Device, Mos};
use crate::prim::guard_ring::{spread, GuardRing, TapKind, DEFAULT_WIDTH};
use crate::prim::unit_array::{
    shift_of, unit_leaf, UnitShape, BAR_WIDTH, LINE_PITCH, LINE_WIDTH, PIN_LENGTH, RING_CLEARANCE, VIA_PAD,
};
use crate::prim::{chain_node, check_chain_ends, Primitive};
use crate::tech::{rule, MosKind, CONT, GATPOLY, M1, M3, METAL1, METAL2, METAL3, PSD, THICKGATEOX, VIA1, VIA2};
use crate::tile::STRAP_WIDTH;

/// `units` equal hv NMOS or PMOS units of one gate net in series from
/// `ends[0]` to `ends[1]`, one unit to a row, inside one tap ring.
/// `ends[0]` is the end at the higher potential. An end on the bulk net is
/// joined to the ring and has no pin of its own.
#[derive(Clone, Debug)]
pub struct Stack {
    pub name: String,
    pub unit: Mos,
    pub units: usize,
    pub gate: String,
    pub ends: [String; 2],
    pub bulk: String,
}

/// Metal2 pad of a riser along its spine, long enough for the Metal2 minimum area.
const PAD_LENGTH: i64 = snap_up((rule::area::MN_D + VIA_PAD - 1) / VIA_PAD);

/// The spine of a signal end, with the row and node of its strip.
struct Spine {
    net: String,
    row: usize,
    node: usize,
    x: i64,
}

impl Stack {
    pub fn validate(&self) -> Result<()> {
        self.unit.validate()?;
        if self.unit.ng != 1 {
            return Err(Error::Description(format!(
                "Stack {} draws units of one gate finger, not {}",
                self.name, self.unit.ng
            )));
        }
        if self.units == 0 {
            return Err(Error::Description(format!(
                "Stack {} needs at least one unit",
                self.name
            )));
        }
        if self.ends.contains(&self.gate) || self.gate == self.bulk {
            return Err(Error::Description(format!(
                "Stack {} needs a gate net apart from its ends and its bulk",
                self.name
            )));
        }
        check_chain_ends("Stack", &self.name, &self.ends, self.units)
    }

    /// Net between unit k and unit k + 1, with the ends at 0 and `units`.
    fn node(&self, k: usize) -> String {
        chain_node(&self.name, &self.ends, self.units, k)
    }

    /// Every net once, in the order of a MOS line: end, gate, end, bulk.
    fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        for net in [&self.ends[0], &self.gate, &self.ends[1], &self.bulk] {
            if !ports.contains(net) {
                ports.push(net.clone());
            }
        }
        ports
    }

    fn tap(&self) -> TapKind {
        match self.unit.kind {
            MosKind::HvNmos => TapKind::Substrate,
            MosKind::HvPmos => TapKind::Well,
        }
    }
}

/// Whether node k, which is r or r + 1, lies on the left strip of row r.
/// Rows alternate, so that each inner node has both its strips on one side.
fn on_left(r: usize, k: usize) -> bool {
    (k == r) == r.is_multiple_of(2)
}

/// Row pitch: Gat.b1 between the 3.3 V gates of neighbouring rows, which is
/// wider than Act.b between their Activ, and M1.b between their strips.
fn row_pitch(unit: &UnitShape) -> i64 {
    let strips = Rect::bounding(unit.strips.iter().copied()).unwrap();
    let by_gate = unit.activ.height() + rule::GAT_B1.max(rule::ACT_B);
    let by_metal = strips.height() + rule::M1_B;
    snap_up(by_gate.max(by_metal))
}

impl Primitive for Stack {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let ports = self.ports();
        let names: Vec<&str> = ports.iter().map(String::as_str).collect();
        let mut circuit = Circuit::new(&self.name, &names);

        // sources toward ends[0] for PMOS, toward ends[1] for NMOS
        for k in 0..self.units {
            let (high, low) = (self.node(k), self.node(k + 1));
            let (drain, source) = match self.unit.kind {
                MosKind::HvPmos => (low, high),
                MosKind::HvNmos => (high, low),
            };
            circuit.add(Device {
                name: format!("M{}", k + 1),
                mos: self.unit,
                drain,
                gate: self.gate.clone(),
                source,
                bulk: self.bulk.clone(),
            });
        }
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        vec![LeafRequest::mos(&self.unit)]
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let (leaf, unit) = unit_leaf(leaves, leaf_names)?;
        let (left, right) = (unit.strips[0], unit.strips[unit.strips.len() - 1]);
        let finger = unit.fingers[0];
        let pitch = row_pitch(&unit);
        let top = self.units - 1;
        let row_y = |r: usize| r as i64 * pitch;
        let strip = |r: usize, k: usize| {
            let s = if on_left(r, k) { left } else { right };
            s.shifted(0, row_y(r))
        };
        let mut cell = Cell::new(&self.name);

        // units, one to a row
        for r in 0..self.units {
            let at = unit.leaf_offset.shifted(0, row_y(r));
            cell.place(leaf, Placement::at(at));
        }

        // one gate plate over every row, with its contact head above the top row
        let head_top = row_y(top) + unit.head_top;
        cell.rect(GATPOLY, Rect::new(finger.x0, finger.y0, finger.x1, head_top));
        let contact_y = row_y(top) + unit.contact_y + rule::CNT_A / 2;
        let reach = rule::CNT_D + rule::CNT_A / 2;
        for x in spread(finger.x0 + reach, finger.x1 - reach, rule::CNT_A + rule::CNT_B) {
            cell.rect(CONT, Rect::centred(Point::new(x, contact_y), rule::CNT_A, rule::CNT_A));
        }
        let band = unit.band.shifted(0, row_y(top));
        cell.rect(METAL1, band);

        // one thick-oxide region, and one p+ implant over every PMOS unit and the head
        let tgo = unit.tgo.union(&unit.tgo.shifted(0, row_y(top)));
        cell.rect(THICKGATEOX, tgo);
        if self.unit.kind == MosKind::HvPmos {
            let implant = shift_of(leaf, &PSD)?;
            let margin = (unit.activ.y0 - implant.y0) - unit.poly_below;
            let region = implant.union(&implant.shifted(0, row_y(top)));
            cell.rect(
                PSD,
                Rect::new(region.x0, region.y0, region.x1, region.y1.max(head_top + margin)),
            );
        }

        // series jogs in Metal1 at alternate ends
        for r in 0..top {
            let jog = strip(r, r + 1).union(&strip(r + 1, r + 1));
            cell.rect(METAL1, jog);
        }

        // spines of the signal ends, clear of the gate spine and of each other
        let gate_x = band.centre().x;
        let mut spines: Vec<Spine> = Vec::new();
        for (end, row, node) in [(&self.ends[1], top, self.units), (&self.ends[0], 0, 0)] {
            if *end == self.bulk {
                continue;
            }
            let outward = if on_left(row, node) { -1 } else { 1 };
            let mut x = strip(row, node).centre().x;
            x = outward * (outward * x).max(outward * gate_x + LINE_PITCH);
            for other in &spines {
                if on_left(other.row, other.node) == on_left(row, node) {
                    x = outward * (outward * x).max(outward * other.x + LINE_PITCH);
                }
            }
            spines.push(Spine {
                net: end.clone(),
                row,
                node,
                x,
            });
        }

        // Metal1 pads of the signal ends, widened outwards to the Metal1 minimum area
        let mut risers: Vec<(String, Point)> = Vec::new();
        for spine in &spines {
            let s = strip(spine.row, spine.node);
            let mut pad = Rect::new(
                s.x0.min(spine.x - VIA_PAD / 2),
                s.y0,
                s.x1.max(spine.x + VIA_PAD / 2),
                s.y1,
            );
            let short = snap_up((rule::area::M1_D + pad.height() - 1) / pad.height()) - pad.width();
            if short > 0 {
                if on_left(spine.row, spine.node) {
                    pad.x0 -= short;
                } else {
                    pad.x1 += short;
                }
            }
            cell.rect(METAL1, pad);

            // the via at the strip's upper end, away from the strap below
            risers.push((spine.net.clone(), Point::new(spine.x, s.y1 - VIA_PAD / 2)));
        }
        risers.push((self.gate.clone(), Point::new(gate_x, band.centre().y)));

        // ring around the oxide and the risers, its lower side far enough down
        // that the tiler's supply strap over it meets no Metal2 of the stack
        let mut inner = tgo.grown(RING_CLEARANCE);
        for (_, at) in &risers {
            let pad = Rect::centred(*at, VIA_PAD, PAD_LENGTH);
            inner = inner.union(&pad.grown(RING_CLEARANCE));
            inner.y0 = inner.y0.min(pad.y0 - rule::MN_B - (STRAP_WIDTH - DEFAULT_WIDTH));
        }
        let ring = GuardRing::around(self.tap(), inner);
        let ring_metal = ring.draw(&mut cell)?;

        // an end on the bulk joined to the ring beside it
        for (end, row, node) in [(&self.ends[0], 0, 0), (&self.ends[1], top, self.units)] {
            if *end != self.bulk {
                continue;
            }
            let s = strip(row, node);
            let height = s.height().min(BAR_WIDTH);
            let middle = s.centre().y;
            let bar = if on_left(row, node) {
                Rect::new(ring_metal.inner.x0, middle - height / 2, s.x1, middle + height / 2)
            } else {
                Rect::new(s.x0, middle - height / 2, ring_metal.inner.x1, middle + height / 2)
            };
            cell.rect(METAL1, bar);
        }

        // signal ends and the gate up to their pins above the ring
        let pin_top = ring_metal.outer.y1 + PIN_LENGTH;
        for (net, at) in &risers {
            tall_via_stack(&mut cell, *at);
            cell.rect(
                METAL3,
                Rect::new(
                    at.x - LINE_WIDTH / 2,
                    at.y - VIA_PAD / 2,
                    at.x + LINE_WIDTH / 2,
                    pin_top,
                ),
            );
            cell.pin(
                net,
                M3,
                Rect::new(
                    at.x - LINE_WIDTH / 2,
                    ring_metal.outer.y1,
                    at.x + LINE_WIDTH / 2,
                    pin_top,
                ),
                PortUse::Signal,
            );
        }

        // bulk port on the ring
        let usage = match self.tap() {
            TapKind::Substrate => PortUse::Ground,
            TapKind::Well => PortUse::Power,
        };
        cell.pin(&self.bulk, M1, ring.sides()[0], usage);

        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}

/// Via1 and Via2 with a Metal2 pad drawn along the spine, on Metal1 that already
/// encloses Via1. The pad keeps to the via's width across the spine, so that
/// spines at the Metal3 pitch keep their pads Mn.b apart.
fn tall_via_stack(cell: &mut Cell, at: Point) {
    cell.rect(VIA1, Rect::centred(at, rule::V1_A, rule::V1_A));
    cell.rect(METAL2, Rect::centred(at, VIA_PAD, PAD_LENGTH));
    cell.rect(VIA2, Rect::centred(at, rule::VN_A, rule::VN_A));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{ACTIV, NWELL};

    fn charger() -> Stack {
        Stack {
            name: "XS".into(),
            unit: Mos::new("sg13_hv_pmos", 300, 10_000).unwrap(),
            units: 6,
            gate: "G".into(),
            ends: ["VDD".into(), "OUT".into()],
            bulk: "VDD".into(),
        }
    }

    fn kick() -> Stack {
        Stack {
            name: "XK".into(),
            unit: Mos::new("sg13_hv_nmos", 1_000, 1_000).unwrap(),
            units: 1,
            gate: "G".into(),
            ends: ["D".into(), "VSS".into()],
            bulk: "VSS".into(),
        }
    }

    /// A pmosHV leaf of W/L 0.3/10 um with the kit's PCell margins.
    fn leaves() -> BTreeMap<String, Leaf> {
        #[rustfmt::skip]
        let shapes = [
            (ACTIV,       Rect::new(0, 0, 10_680, 300)),
            (GATPOLY,     Rect::new(340, -180, 10_340, 480)),
            (METAL1,      Rect::new(70, 0, 230, 300)),
            (METAL1,      Rect::new(10_450, 0, 10_610, 300)),
            (PSD,         Rect::new(-180, -400, 10_860, 700)),
            (NWELL,       Rect::new(-620, -620, 11_300, 920)),
            (THICKGATEOX, Rect::new(-620, -620, 11_300, 920)),
        ];
        let leaf = Leaf {
            name: "pmos".into(),
            structure: gds21::GdsStruct::new("pmos"),
            polygons: shapes
                .iter()
                .map(|(layer, rect)| (layer.layer, layer.datatype, rect.corners()))
                .collect(),
        };
        BTreeMap::from([(leaf.name.clone(), leaf)])
    }

    #[test]
    fn chain_runs_from_end_to_end() {
        let circuit = charger().circuit().unwrap();
        assert_eq!(circuit.ports, ["VDD", "G", "OUT"]);
        let nets: Vec<(&str, &str, &str, &str)> = circuit
            .devices
            .iter()
            .map(|d| (d.source.as_str(), d.drain.as_str(), d.gate.as_str(), d.bulk.as_str()))
            .collect();
        assert_eq!(
            nets,
            [
                ("VDD", "XS_N1", "G", "VDD"),
                ("XS_N1", "XS_N2", "G", "VDD"),
                ("XS_N2", "XS_N3", "G", "VDD"),
                ("XS_N3", "XS_N4", "G", "VDD"),
                ("XS_N4", "XS_N5", "G", "VDD"),
                ("XS_N5", "OUT", "G", "VDD"),
            ]
        );
        assert_eq!(circuit.devices.last().unwrap().name, "M6");

        let circuit = kick().circuit().unwrap();
        assert_eq!(circuit.ports, ["D", "G", "VSS"]);
        let device = &circuit.devices[0];
        assert_eq!((device.drain.as_str(), device.source.as_str()), ("D", "VSS"));
        assert_eq!(circuit.devices.len(), 1);
    }

    #[test]
    fn end_named_as_an_inner_node_is_refused() {
        let stack = Stack {
            ends: ["VDD".into(), "XS_N3".into()],
            ..charger()
        };
        let error = stack.circuit().unwrap_err().to_string();
        assert!(error.contains("end named XS_N3"), "{error}");
        let stack = Stack {
            ends: ["VDD".into(), "XS_N6".into()],
            ..charger()
        };
        assert!(stack.circuit().is_ok());
    }

    #[test]
    fn end_on_the_bulk_has_no_pin() {
        let leaves = leaves();
        let cell = charger().layout(&leaves, &["pmos".into()]).unwrap();
        let pins: Vec<(&str, u8)> = cell.pins.iter().map(|p| (p.net.as_str(), p.metal.level)).collect();
        assert_eq!(pins, [("OUT", 3), ("G", 3), ("VDD", 1)]);

        // VDD reaches the ring's inner left edge on Metal1 in the lowest row
        let ring = &cell.rings[0];
        let bar = cell
            .shapes
            .iter()
            .find(|(layer, r)| *layer == METAL1 && r.x0 == ring.inner.x0 && r.y1 < ring.inner.y0 + 2_000);
        assert!(bar.is_some(), "no Metal1 bar from the ring to the VDD end");

        // every signal pin above the ring, at least a Metal3 pitch apart
        let outer = ring.outer();
        let signal: Vec<Rect> = cell.pins.iter().filter(|p| p.metal == M3).map(|p| p.rect).collect();
        assert!(signal.iter().all(|r| r.y0 == outer.y1 && r.height() == PIN_LENGTH));
        assert!((signal[0].centre().x - signal[1].centre().x).abs() >= LINE_PITCH);
    }

    #[test]
    fn two_signal_ends_on_one_side_keep_apart() {
        let stack = Stack {
            ends: ["A".into(), "B".into()],
            ..charger()
        };
        let leaves = leaves();
        let cell = stack.layout(&leaves, &["pmos".into()]).unwrap();
        let mut xs: Vec<i64> = cell
            .pins
            .iter()
            .filter(|p| p.metal == M3)
            .map(|p| p.rect.centre().x)
            .collect();
        assert_eq!(xs.len(), 3);
        xs.sort();
        assert!(xs.windows(2).all(|w| w[1] - w[0] >= LINE_PITCH), "{xs:?}");
    }

    #[test]
    fn metal2_keeps_clear_of_the_tilers_strap() {
        // a signal end in the lowest row puts Metal2 nearest the far side
        let leaves = leaves();
        for ends in [["VDD", "OUT"], ["A", "B"]] {
            let stack = Stack {
                ends: ends.map(String::from),
                ..charger()
            };
            let cell = stack.layout(&leaves, &["pmos".into()]).unwrap();
            let strap_top = cell.rings[0].outer().y0 + STRAP_WIDTH;
            let lowest = cell
                .shapes
                .iter()
                .filter(|(layer, _)| *layer == METAL2)
                .map(|(_, r)| r.y0)
                .min()
                .unwrap();
            assert!(lowest >= strap_top + rule::MN_B, "{ends:?}: {lowest} under {strap_top}");
        }
    }

    #[test]
    fn zero_units_are_refused() {
        let stack = Stack { units: 0, ..charger() };
        let error = stack.circuit().unwrap_err().to_string();
        assert!(error.contains("needs at least one unit"), "{error}");
    }

    #[test]
    fn off_grid_size_is_refused() {
        let stack = Stack {
            unit: Mos {
                w: 303,
                ..charger().unit
            },
            ..charger()
        };
        assert!(matches!(stack.circuit(), Err(Error::OffGrid { .. })));
    }
}
