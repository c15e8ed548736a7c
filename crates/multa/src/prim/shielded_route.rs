// ----------------------------------------------------------------------------
// shielded_route.rs    signal wire with grounded shields around it
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{check_grid, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::Circuit;
use crate::prim::{Primitive, UnitArray};
use crate::tech::{rule, M3, M4, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3};

/// A straight Metal3 signal wire of `length` with shield wires beside it on
/// Metal3 and shield plates on Metal2 below and Metal4 above, all on `shield`.
/// With a `load`, the wire ends on the load's spine for the signal, and the
/// shield lands on the load's ring through Via1, so both nets are joined in
/// metal.
#[derive(Clone, Debug)]
pub struct ShieldedRoute {
    pub name: String,
    pub signal: String,
    pub shield: String,
    pub length: i64,
    pub width: i64,
    pub space: i64,
    pub load: Option<UnitArray>,
}

/// Signal ends left bare beyond the shields, for the pins.
const END: i64 = 1_000;
const STITCH_PITCH: i64 = 2_000;

impl ShieldedRoute {
    pub fn validate(&self) -> Result<()> {
        for (parameter, value) in [("length", self.length), ("width", self.width), ("space", self.space)] {
            check_grid(parameter, value)?;
        }
        let minimum = rule::VN_A + 2 * rule::VN_C1;
        if self.width < minimum {
            return Err(Error::UnderMinimum {
                parameter: "width".into(),
                value: self.width,
                minimum,
                device: "ShieldedRoute".into(),
            });
        }
        let minimum = if self.width > rule::MN_E_W {
            rule::MN_E
        } else {
            rule::MN_B
        };
        if self.space < minimum {
            return Err(Error::UnderMinimum {
                parameter: "space".into(),
                value: self.space,
                minimum,
                device: "ShieldedRoute".into(),
            });
        }
        if self.signal == self.shield {
            return Err(Error::Description(format!(
                "ShieldedRoute {} needs a signal apart from its shield",
                self.name
            )));
        }
        if let Some(load) = &self.load {
            load.validate()?;
            if !load.ports.contains(&self.signal) || load.bulk != self.shield {
                return Err(Error::Description(format!(
                    "ShieldedRoute {} needs a load with port {} and bulk {}",
                    self.name, self.signal, self.shield
                )));
            }
        }
        Ok(())
    }
}

impl Primitive for ShieldedRoute {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let mut circuit = Circuit::new(&self.name, &[&self.signal, &self.shield]);
        if let Some(load) = &self.load {
            let inner = load.circuit()?;
            let outside: Vec<&String> = inner
                .ports
                .iter()
                .filter(|p| **p != self.signal && **p != self.shield)
                .collect();
            if let Some(port) = outside.first() {
                return Err(Error::Route {
                    net: port.to_string(),
                    cause: "the load's port has no route".into(),
                });
            }
            circuit.devices = inner.devices;
        }
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        self.load.as_ref().map(|load| load.leaf_requests()).unwrap_or_default()
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let mut cell = Cell::new(&self.name);
        let (w, s, length) = (self.width, self.space, self.length);

        // load, with the wire ending on its signal spine above its ring
        let (right, centre, ring) = match &self.load {
            Some(load) => {
                let inner = load.layout(leaves, leaf_names)?;
                let spine = inner
                    .pins
                    .iter()
                    .find(|p| p.net == self.signal)
                    .ok_or_else(|| Error::Route {
                        net: self.signal.clone(),
                        cause: "the load has no pin for it".into(),
                    })?
                    .rect;
                let ring_top = Rect::new(0, spine.y0 - crate::prim::guard_ring::DEFAULT_WIDTH, spine.x0, spine.y0);
                cell.absorb(inner);
                let stop = spine.x0 - s;
                (stop, spine.y1 - w + w / 2, Some(ring_top))
            }
            None => (length, 0, None),
        };
        let left = right - length;
        let signal = Rect::new(
            left - END,
            centre - w / 2,
            right + if ring.is_some() { s + w } else { END },
            centre + w - w / 2,
        );
        cell.rect(METAL3, signal);
        let below = Rect::new(left, signal.y0 - s - w, right, signal.y0 - s);
        let above = Rect::new(left, signal.y1 + s, right, signal.y1 + s + w);
        cell.rect(METAL3, below);
        cell.rect(METAL3, above);

        // plates on Metal2 and Metal4 over the whole width
        let plate = Rect::new(left, below.y0, right, above.y1);
        cell.rect(METAL2, plate);
        cell.rect(METAL4, plate);

        // stitches from each shield wire to both plates
        let count = (length - w) / STITCH_PITCH + 1;
        let start = left + w / 2 + ((length - w) - (count - 1) * STITCH_PITCH) / 2 / 5 * 5;
        for wire in [below, above] {
            for i in 0..count {
                let at = Point::new(start + i * STITCH_PITCH, wire.centre().y);
                cell.rect(VIA2, Rect::centred(at, rule::VN_A, rule::VN_A));
                cell.rect(VIA3, Rect::centred(at, rule::VN_A, rule::VN_A));
            }
        }

        // lower plate down to the load's ring where it passes over it
        if let Some(ring) = ring {
            let y = (below.y0.max(ring.y0) + below.y1.min(ring.y1)) / 2 / 5 * 5;
            if below.y0.max(ring.y0) + rule::V1_A > below.y1.min(ring.y1) {
                return Err(Error::Route {
                    net: self.shield.clone(),
                    cause: "the shield does not pass over the ring".into(),
                });
            }
            let mut x = ring.x0.max(left) + STITCH_PITCH / 2;
            while x + rule::V1_A < right {
                cell.rect(VIA1, Rect::centred(Point::new(x, y), rule::V1_A, rule::V1_A));
                x += STITCH_PITCH;
            }
        }

        // ports: the bare signal ends, and the upper plate
        cell.pin(
            &self.signal,
            M3,
            Rect::new(left - END, signal.y0, left, signal.y1),
            PortUse::Signal,
        );
        if ring.is_none() {
            cell.pin(
                &self.signal,
                M3,
                Rect::new(right, signal.y0, right + END, signal.y1),
                PortUse::Signal,
            );
        }
        cell.pin(
            &self.shield,
            M4,
            Rect::new(left, plate.y0, left + END, plate.y1),
            PortUse::Ground,
        );

        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}
