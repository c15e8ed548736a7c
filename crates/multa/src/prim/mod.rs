// ----------------------------------------------------------------------------
// prim/mod.rs    layout primitives
// ----------------------------------------------------------------------------

pub mod cap_array;
pub mod centroid_pair;
pub mod guard_ring;
pub mod ratio_mirror;
pub mod res_array;
pub mod shielded_route;
pub mod stack;
pub mod unit_array;

pub use cap_array::CapArray;
pub use centroid_pair::CentroidPair;
pub use guard_ring::{GuardRing, TapKind};
pub use ratio_mirror::RatioMirror;
pub use res_array::ResArray;
pub use shielded_route::ShieldedRoute;
pub use stack::Stack;
pub use unit_array::UnitArray;

use std::collections::BTreeMap;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Circuit, Device, Mos};

/// The leaf of that name, which the build must have made.
pub(crate) fn made<'a>(leaves: &'a BTreeMap<String, Leaf>, name: &str) -> Result<&'a Leaf> {
    leaves.get(name).ok_or_else(|| Error::Leaf {
        name: name.into(),
        cause: "not made".into(),
    })
}

/// `count` dummies D1 to Dcount with every terminal on the bulk net.
pub(crate) fn add_dummies(circuit: &mut Circuit, unit: Mos, bulk: &str, count: usize) {
    for index in 0..count {
        circuit.add(Device {
            name: format!("D{}", index + 1),
            mos: unit,
            drain: bulk.into(),
            gate: bulk.into(),
            source: bulk.into(),
            bulk: bulk.into(),
        });
    }
}

/// Net between unit k and unit k + 1 of a series chain of `units`, with the
/// ends at 0 and `units` and the inner nodes named NAME_N1 onward.
pub(crate) fn chain_node(name: &str, ends: &[String; 2], units: usize, k: usize) -> String {
    if k == 0 {
        ends[0].clone()
    } else if k == units {
        ends[1].clone()
    } else {
        format!("{name}_N{k}")
    }
}

/// A series chain needs two distinct ends, neither named like an inner node.
pub(crate) fn check_chain_ends(kind: &str, name: &str, ends: &[String; 2], units: usize) -> Result<()> {
    if ends[0] == ends[1] {
        return Err(Error::Description(format!("{kind} {name} needs two distinct ends")));
    }
    if let Some(end) = ends
        .iter()
        .find(|end| (1..units).any(|k| chain_node(name, ends, units, k) == **end))
    {
        return Err(Error::Description(format!(
            "{kind} {name} has an end named {end}, which is the name of one of its inner nodes"
        )));
    }
    Ok(())
}

/// What the build needs of every primitive.
pub trait Primitive {
    fn circuit(&self) -> Result<Circuit>;
    fn leaf_requests(&self) -> Vec<LeafRequest>;
    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell>;
}
