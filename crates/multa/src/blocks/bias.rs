// ----------------------------------------------------------------------------
// bias.rs    beta-multiplier reference and mirror tree
// ----------------------------------------------------------------------------

use crate::error::Result;
use crate::netlist::Circuit;
use crate::prim::{Primitive, RatioMirror, ResArray, Stack};
use crate::tile::{Block, Edge, Part, Tile};

pub use crate::sizing::sizes::{BiasSizes, OtaSizes};

/// multa_bias as two rows of tiles: the PMOS mirror tree on the axis over the
/// core pair, the start-up stack beside the mirror, and RS, the kick and the
/// IBN mirror beside the core. PG and NG are the core's gate lines, ports so
/// that the level above can label them.
pub fn block(sizes: &BiasSizes) -> Result<Block> {
    let s = sizes;
    // core: 1 to K pair with RS in the K side's source, and MS2 copying the core current
    let core = RatioMirror {
        name: "CORE".into(),
        unit: s.core,
        diode: ("NG".into(), s.core_units),
        outputs: vec![("PG".into(), s.core_units * s.ratio), ("X".into(), s.sense_units)],
        source: "VSS".into(),
        sources: vec![("PG".into(), "NS".into())],
        bulk: "VSS".into(),
        rows: s.core_rows,
    };
    let resistor = ResArray {
        name: "RS".into(),
        w: s.source.0,
        l: s.source.1,
        units: s.source_units,
        ends: ["NS".into(), "VSS".into()],
        bulk: "VSS".into(),
    };

    // mirror tree: the core's PMOS diode, its copy into NG, and the sourced outputs
    let mirror = RatioMirror {
        name: "MIRROR".into(),
        unit: s.mirror,
        diode: ("PG".into(), s.mirror_units),
        outputs: ["NG", "IBIAS", "IBP1", "IBP2", "ND"]
            .iter()
            .map(|net| (net.to_string(), s.mirror_units))
            .collect(),
        source: "VDD".into(),
        sources: vec![],
        bulk: "VDD".into(),
        rows: s.mirror_rows,
    };
    let sink = RatioMirror {
        name: "IBN".into(),
        unit: s.sink,
        diode: ("ND".into(), s.sink_units),
        outputs: vec![("IBN1".into(), s.sink_units), ("IBN2".into(), s.sink_units)],
        source: "VSS".into(),
        sources: vec![],
        bulk: "VSS".into(),
        rows: s.sink_rows,
    };

    // start-up: a weak stack charges X, and the kick pulls PG while X is high
    let charge = Stack {
        name: "STACK".into(),
        unit: s.charge,
        units: s.charge_stack,
        gate: "VSS".into(),
        ends: ["VDD".into(), "X".into()],
        bulk: "VDD".into(),
    };
    let kick = Stack {
        name: "KICK".into(),
        unit: s.kick,
        units: 1,
        gate: "X".into(),
        ends: ["PG".into(), "VSS".into()],
        bulk: "VSS".into(),
    };

    let upper = vec![
        Tile::new("STACK", Part::Stack(charge), false),
        Tile::new("MIRROR", Part::UnitArray(mirror.array()?), true),
    ];
    let lower = vec![
        Tile::new("RS", Part::ResArray(resistor), false),
        Tile::new("CORE", Part::UnitArray(core.array()?), true),
        Tile::new("KICK", Part::Stack(kick), false),
        Tile::new("IBN", Part::UnitArray(sink.array()?), false),
    ];
    let ports = ["IBIAS", "IBP1", "IBP2", "IBN1", "IBN2", "PG", "NG", "VDD", "VSS"];
    Ok(Block {
        edge_ports: ["IBP1", "IBP2", "IBN1", "IBN2"]
            .iter()
            .map(|p| (p.to_string(), Edge::Left))
            .chain(std::iter::once(("IBIAS".to_string(), Edge::Right)))
            .collect(),
        ..Block::new("multa_bias", &ports, upper, lower)
    })
}

/// The netlist of multa_bias, made from the same tiles as its layout.
pub fn circuit(sizes: &BiasSizes) -> Result<Circuit> {
    block(sizes)?.circuit()
}
