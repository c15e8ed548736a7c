// ----------------------------------------------------------------------------
// res_array.rs    rppd resistor string with end dummies
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Circuit, Resistor};
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::unit_array::{LINE_WIDTH, PIN_LENGTH, RING_CLEARANCE, VIA_PAD};
use crate::prim::{chain_node, check_chain_ends, made, Primitive};
use crate::tech::{rule, EXTBLOCK, M1, M2, METAL1, METAL2, POLYRES, PSD, SALBLOCK, VIA1};

/// `units` equal rppd units side by side, joined in series by Metal1 straps
/// at alternate ends, with a dummy at each end and a p-tap ring. One end may
/// be the bulk net, and is then joined to the ring in Metal1.
#[derive(Clone, Debug)]
pub struct ResArray {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub units: usize,
    pub ends: [String; 2],
    pub bulk: String,
}

/// Field between resistor bodies, wider than the poly and Metal1 spaces.
const BODY_SPACE: i64 = 500;

impl ResArray {
    fn unit(&self, name: &str, ends: [String; 2]) -> Resistor {
        Resistor {
            name: name.into(),
            w: self.w,
            l: self.l,
            ends,
            bulk: self.bulk.clone(),
        }
    }

    pub fn validate(&self) -> Result<()> {
        self.unit("R", [String::new(), String::new()]).validate()?;
        if self.units == 0 {
            return Err(Error::Description(format!(
                "ResArray {} needs at least one unit",
                self.name
            )));
        }
        if self.ends[0] == self.ends[1] && self.ends[0] == self.bulk {
            return Err(Error::Description(format!(
                "ResArray {} has both ends on the bulk net {}, and one at most may be",
                self.name, self.bulk
            )));
        }
        check_chain_ends("ResArray", &self.name, &self.ends, self.units)
    }

    /// Net between unit k and unit k + 1, with the ends at 0 and `units`.
    fn node(&self, k: usize) -> String {
        chain_node(&self.name, &self.ends, self.units, k)
    }
}

impl Primitive for ResArray {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let mut ports: Vec<&str> = self
            .ends
            .iter()
            .map(String::as_str)
            .filter(|end| *end != self.bulk)
            .collect();
        ports.push(&self.bulk);
        let mut circuit = Circuit::new(&self.name, &ports);
        for k in 0..self.units {
            circuit
                .resistors
                .push(self.unit(&format!("R{}", k + 1), [self.node(k), self.node(k + 1)]));
        }
        for index in 0..2 {
            circuit
                .resistors
                .push(self.unit(&format!("D{}", index + 1), [self.bulk.clone(), self.bulk.clone()]));
        }
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        vec![LeafRequest::sized("rppd", self.w, self.l)]
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let leaf = made(leaves, &leaf_names[0])?;
        let body = leaf.extent(&POLYRES)?;
        let heads = leaf.rects(&METAL1);
        if heads.len() != 2 {
            return Err(Error::Leaf {
                name: leaf.name.clone(),
                cause: format!("{} Metal1 heads, not 2", heads.len()),
            });
        }
        let (low_head, high_head) = if heads[0].y0 < heads[1].y0 {
            (heads[0], heads[1])
        } else {
            (heads[1], heads[0])
        };
        let pitch = body.width() + BODY_SPACE;
        let count = self.units + 2;
        let x_of = |k: usize| k as i64 * pitch - body.x0;
        let mut cell = Cell::new(&self.name);

        // units in a row, bodies upright
        for k in 0..count {
            cell.place(leaf, Placement::at(Point::new(x_of(k), -body.y0)));
        }

        // one implant, extraction block and salicide block for the row
        for layer in [PSD, EXTBLOCK, SALBLOCK] {
            let first = leaf.extent(&layer)?.shifted(x_of(0), -body.y0);
            let last = leaf.extent(&layer)?.shifted(x_of(count - 1), -body.y0);
            cell.rect(layer, first.union(&last));
        }

        // series straps at alternate ends, bends in Metal1 only
        let head = |k: usize, high: bool| (if high { high_head } else { low_head }).shifted(x_of(k), -body.y0);
        for k in 1..self.units {
            let high = k % 2 == 1;
            let left = head(k, high);
            let right = head(k + 1, high);
            cell.rect(METAL1, Rect::new(left.x1, left.y0, right.x0, left.y1));
        }

        // ring, with both heads of each dummy strapped to it
        let extent = Rect::bounding(
            leaf.polygons
                .iter()
                .flat_map(|(_, _, points)| points.iter().map(|p| Rect::new(p.x, p.y, p.x, p.y))),
        )
        .unwrap();
        let row = extent
            .shifted(x_of(0), -body.y0)
            .union(&extent.shifted(x_of(count - 1), -body.y0));
        let ring = GuardRing::around(TapKind::Substrate, row.grown(RING_CLEARANCE));
        let ring_metal = ring.draw(&mut cell)?;
        for high in [false, true] {
            let left = head(0, high);
            cell.rect(METAL1, Rect::new(ring_metal.inner.x0, left.y0, left.x1, left.y1));
            let right = head(count - 1, high);
            cell.rect(METAL1, Rect::new(right.x0, right.y0, ring_metal.inner.x1, right.y1));
        }

        // ends out on Metal2 across the lower side of the ring, or on the bulk straight into it
        // the last unit's free end is its upper head when the count is odd
        for (index, end, k, high) in [
            (0, &self.ends[0], 1, false),
            (1, &self.ends[1], self.units, self.units % 2 == 1),
        ] {
            let pad = head(k, high);
            if *end == self.bulk {
                let drop = if high {
                    Rect::new(pad.x0, pad.y0, pad.x1, ring_metal.inner.y1)
                } else {
                    Rect::new(pad.x0, ring_metal.inner.y0, pad.x1, pad.y1)
                };
                cell.rect(METAL1, drop);
                continue;
            }
            let centre = pad.centre();
            cell.rect(VIA1, Rect::centred(centre, rule::V1_A, rule::V1_A));
            cell.rect(METAL2, Rect::centred(centre, VIA_PAD, VIA_PAD));

            // a single unit has both heads in one column, so its upper end comes down over the right dummy
            let x = if index == 1 && self.units == 1 && self.ends[0] != self.bulk {
                cell.rect(
                    METAL2,
                    Rect::new(
                        centre.x,
                        centre.y - LINE_WIDTH / 2,
                        centre.x + pitch + LINE_WIDTH / 2,
                        centre.y + LINE_WIDTH / 2,
                    ),
                );
                centre.x + pitch
            } else {
                centre.x
            };
            let bottom = ring_metal.outer.y0 - PIN_LENGTH;
            cell.rect(
                METAL2,
                Rect::new(x - LINE_WIDTH / 2, bottom, x + LINE_WIDTH / 2, centre.y),
            );
            let pin = Rect::new(x - LINE_WIDTH / 2, bottom, x + LINE_WIDTH / 2, ring_metal.outer.y0);
            cell.pin(end, M2, pin, PortUse::Signal);
        }
        cell.pin(&self.bulk, M1, ring.sides()[0], PortUse::Ground);

        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn string(ends: [&str; 2]) -> ResArray {
        ResArray {
            name: "RZ".into(),
            w: 1_000,
            l: 5_000,
            units: 3,
            ends: [ends[0].into(), ends[1].into()],
            bulk: "VSS".into(),
        }
    }

    #[test]
    fn inner_nodes_keep_apart_from_block_nets() {
        let circuit = string(["N2", "CZ"]).circuit().unwrap();
        let nodes: Vec<(&str, &str)> = circuit
            .resistors
            .iter()
            .take(3)
            .map(|r| (r.ends[0].as_str(), r.ends[1].as_str()))
            .collect();
        assert_eq!(nodes, [("N2", "RZ_N1"), ("RZ_N1", "RZ_N2"), ("RZ_N2", "CZ")]);
    }

    #[test]
    fn one_end_on_the_bulk() {
        let circuit = ResArray {
            units: 4,
            ..string(["A", "VSS"])
        }
        .circuit()
        .unwrap();
        assert_eq!(circuit.ports, ["A", "VSS"]);
        let resistors: Vec<(&str, &str, &str)> = circuit
            .resistors
            .iter()
            .map(|r| (r.ends[0].as_str(), r.ends[1].as_str(), r.bulk.as_str()))
            .collect();
        assert_eq!(
            resistors,
            [
                ("A", "RZ_N1", "VSS"),
                ("RZ_N1", "RZ_N2", "VSS"),
                ("RZ_N2", "RZ_N3", "VSS"),
                ("RZ_N3", "VSS", "VSS"),
                ("VSS", "VSS", "VSS"),
                ("VSS", "VSS", "VSS"),
            ]
        );
        let first = string(["VSS", "B"]).circuit().unwrap();
        assert_eq!(first.ports, ["B", "VSS"]);
        assert_eq!(first.resistors[0].ends, ["VSS".to_string(), "RZ_N1".to_string()]);
    }

    #[test]
    fn both_ends_on_the_bulk_are_refused() {
        let error = string(["VSS", "VSS"]).validate().unwrap_err();
        assert!(error.to_string().contains("both ends on the bulk net VSS"), "{error}");
        let error = string(["A", "A"]).validate().unwrap_err();
        assert!(error.to_string().contains("two distinct ends"), "{error}");
    }

    /// An rppd leaf of 1 by 15.5 um with the kit's head and implant margins.
    fn leaves() -> BTreeMap<String, Leaf> {
        #[rustfmt::skip]
        let shapes = [
            (POLYRES,  Rect::new(0, 0, 1_000, 15_500)),
            (METAL1,   Rect::new(20, -430, 980, -130)),
            (METAL1,   Rect::new(20, 15_630, 980, 15_930)),
            (PSD,      Rect::new(-180, -610, 1_180, 16_110)),
            (EXTBLOCK, Rect::new(-180, -610, 1_180, 16_110)),
            (SALBLOCK, Rect::new(-200, 0, 1_200, 15_500)),
        ];
        let leaf = Leaf {
            name: "rppd".into(),
            structure: gds21::GdsStruct::new("rppd"),
            polygons: shapes
                .iter()
                .map(|(layer, rect)| (layer.layer, layer.datatype, rect.corners()))
                .collect(),
        };
        BTreeMap::from([(leaf.name.clone(), leaf)])
    }

    fn signal_pins(array: &ResArray) -> Vec<(String, Rect)> {
        let cell = array.layout(&leaves(), &["rppd".into()]).unwrap();
        cell.pins
            .iter()
            .filter(|p| p.metal == M2)
            .map(|p| (p.net.clone(), p.rect))
            .collect()
    }

    #[test]
    fn one_unit_brings_its_ends_down_apart() {
        let one = ResArray {
            units: 1,
            l: 15_500,
            ..string(["N2", "CZ"])
        };
        let pins = signal_pins(&one);
        let nets: Vec<&str> = pins.iter().map(|(net, _)| net.as_str()).collect();
        assert_eq!(nets, ["N2", "CZ"]);
        let (low, high) = (pins[0].1, pins[1].1);
        assert_eq!(high.centre().x - low.centre().x, 1_500);
        assert_eq!(low.y0, high.y0);

        // one end on the bulk leaves the other in its own column
        let bulk = ResArray {
            units: 1,
            l: 15_500,
            ..string(["A", "VSS"])
        };
        let pins = signal_pins(&bulk);
        assert_eq!(pins.len(), 1);
        assert_eq!(pins[0].1.centre().x, low.centre().x);
    }

    #[test]
    fn three_units_keep_their_end_columns() {
        let three = ResArray {
            l: 15_500,
            ..string(["N2", "CZ"])
        };
        let pins = signal_pins(&three);
        assert_eq!(pins[1].1.centre().x - pins[0].1.centre().x, 2 * 1_500);
    }

    #[test]
    fn end_named_as_an_inner_node_is_refused() {
        let error = string(["RZ_N2", "CZ"]).validate().unwrap_err();
        assert!(error.to_string().contains("end named RZ_N2"), "{error}");
    }
}
