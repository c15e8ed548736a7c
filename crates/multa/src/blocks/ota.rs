// ----------------------------------------------------------------------------
// ota.rs    two-stage Miller OTA of section 12.2
// ----------------------------------------------------------------------------

use crate::error::Result;
use crate::netlist::Circuit;
use crate::prim::{CapArray, CentroidPair, Primitive, RatioMirror, ResArray, UnitArray};
use crate::tile::{Apart, Between, Block, Edge, Part, Tile};

pub use crate::sizing::sizes::OtaSizes;

/// Ports of multa_ota in the order of its .subckt line and its symbol.
pub const PORTS: &[&str] = &["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"];

/// multa_ota as tiles about the pair's axis: the PMOS load over the input
/// pair, M3 beside the load, the bias mirror, Rz and Cc beside the pair.
/// INP drives the side whose drain is the first-stage output N2, so INP is
/// the non-inverting input.
pub fn block(sizes: &OtaSizes) -> Result<Block> {
    let s = sizes;
    // first stage
    let pair = CentroidPair {
        name: "PAIR".into(),
        unit: s.pair,
        units: s.pair_units,
        gate_a: "INN".into(),
        gate_b: "INP".into(),
        drain_a: "N1".into(),
        drain_b: "N2".into(),
        source: "TAIL".into(),
        bulk: "VSS".into(),
    };
    let load = RatioMirror {
        name: "LOAD".into(),
        unit: s.load,
        diode: ("N1".into(), s.load_units),
        outputs: vec![("N2".into(), s.load_units)],
        source: "VDD".into(),
        sources: Vec::new(),
        bulk: "VDD".into(),
        rows: s.load_rows,
    };

    // second stage and bias mirror
    let driver_rows = if s.driver_units > 40 && s.driver_units.is_multiple_of(2) {
        2
    } else {
        1
    };
    let driver = UnitArray {
        name: "M3".into(),
        unit: s.driver,
        rows: driver_rows,
        columns: s.driver_units / driver_rows,
        gate: "N2".into(),
        source: "VDD".into(),
        drains: vec!["OUT".into(); s.driver_units],
        sources: Vec::new(),
        bulk: "VDD".into(),
        ports: vec!["OUT".into(), "N2".into(), "VDD".into()],
    };
    let bias = RatioMirror {
        name: "BIAS".into(),
        unit: s.sink,
        diode: ("IBIAS".into(), s.bias_units),
        outputs: vec![("TAIL".into(), s.tail_units), ("OUT".into(), s.sink_units)],
        source: "VSS".into(),
        sources: Vec::new(),
        bulk: "VSS".into(),
        rows: s.bias_rows,
    };

    // Miller capacitor, bottom plate on the low-impedance OUT, and its nulling resistor
    let miller = CapArray {
        name: "CC".into(),
        w: s.miller.0,
        l: s.miller.1,
        units: s.miller_units,
        top_a: "CZ".into(),
        top_b: None,
        bottom: "OUT".into(),
        dummy: "VSS".into(),
    };
    let nulling = ResArray {
        name: "RZ".into(),
        w: s.nulling.0,
        l: s.nulling.1,
        units: s.nulling_units,
        ends: ["N2".into(), "CZ".into()],
        bulk: "VSS".into(),
    };

    let upper = vec![
        Tile::new("LOAD", Part::UnitArray(load.array()?), true),
        Tile::new("M3", Part::UnitArray(driver), false),
    ];
    let lower = vec![
        Tile::new("PAIR", Part::CentroidPair(pair), true),
        Tile::new("BIAS", Part::UnitArray(bias.array()?), false),
        Tile::new("RZ", Part::ResArray(nulling), false),
        Tile::new("CC", Part::CapArray(miller), false),
    ];
    Ok(Block {
        symmetric: vec![("INN".into(), "INP".into()), ("N1".into(), "N2".into())],
        edge_ports: vec![("IBIAS".into(), Edge::Left), ("OUT".into(), Edge::Right)],
        // N2 beside OUT would bypass Rz, and IBIAS would couple into the high-impedance N2
        apart: vec![
            Apart::new("N2", "OUT", Between::Shield),
            Apart::new("N2", "IBIAS", Between::Shield),
        ],
        ..Block::new("multa_ota", PORTS, upper, lower)
    })
}

/// The netlist of multa_ota, made from the same tiles as its layout.
pub fn circuit(sizes: &OtaSizes) -> Result<Circuit> {
    block(sizes)?.circuit()
}
