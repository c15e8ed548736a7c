// ----------------------------------------------------------------------------
// cells.rs    named cells of the library
// ----------------------------------------------------------------------------

use std::path::Path;

use crate::blocks::{
    self,
    sizes::{SizeFile, SizeSet},
};
use crate::error::{Error, Result};
use crate::floor::{Floor, FloorBlock};
use crate::netlist::{names, Mos};
use crate::prim::{CapArray, CentroidPair, Primitive, RatioMirror, ResArray, ShieldedRoute, Stack, UnitArray};
use crate::sizing::design::{self, Sized};
use crate::sizing::spec::Limits;
use crate::sizing::tables::Tables;
use crate::tile::Block;

/// One description from which every view of a cell is made.
#[derive(Clone, Debug)]
pub enum Description {
    UnitArray(UnitArray),
    CentroidPair(CentroidPair),
    CapArray(CapArray),
    ResArray(ResArray),
    ShieldedRoute(ShieldedRoute),
    Stack(Stack),
    /// A block of tiles and channels.
    Block(Block),
    /// Blocks side by side on shared straps.
    Floor(Floor),
    /// One block of a floor, drawn at the floor's height.
    FloorBlock(FloorBlock),
}

impl Description {
    pub fn name(&self) -> &str {
        match self {
            Description::UnitArray(array) => &array.name,
            Description::CentroidPair(pair) => &pair.name,
            Description::CapArray(array) => &array.name,
            Description::ResArray(array) => &array.name,
            Description::ShieldedRoute(route) => &route.name,
            Description::Stack(stack) => &stack.name,
            Description::Block(block) => &block.name,
            Description::Floor(floor) => &floor.name,
            Description::FloorBlock(member) => &member.block().name,
        }
    }

    /// The primitive that draws the cell.
    pub fn primitive(&self) -> &dyn Primitive {
        match self {
            Description::UnitArray(array) => array,
            Description::CentroidPair(pair) => pair,
            Description::CapArray(array) => array,
            Description::ResArray(array) => array,
            Description::ShieldedRoute(route) => route,
            Description::Stack(stack) => stack,
            Description::Block(block) => block,
            Description::Floor(floor) => floor,
            Description::FloorBlock(member) => member,
        }
    }
}

pub const NAMES: &[&str] = &[
    "prim_nmos_array",
    "prim_pmos_array",
    "prim_nmos_row",
    "prim_pmos_row",
    "prim_pair",
    "prim_mirror",
    "prim_mirror_two_rows",
    "prim_mirror_three_odd",
    "prim_cap",
    "prim_cap_one",
    "prim_res",
    "prim_route",
    "prim_mirror_sources",
    "prim_res_bulk",
    "prim_stack",
    "prim_kick",
    "multa_ota",
    "multa_bias",
    "multa_afe",
];

/// The cells of the list that are drawn from the sizes of sizing.
pub const BLOCKS: &[&str] = &["multa_ota", "multa_bias", "multa_afe"];

// ---------------------------------------------------------------- sizes -----

/// The limits file and what sizing returns for it with the device tables
/// of `tables`.
pub fn sized(limits: &Path, tables: &Path) -> Result<(Limits, Sized)> {
    let folder = |cause: String| Error::Tables {
        folder: tables.to_path_buf(),
        cause,
    };
    if !tables.is_dir() {
        return Err(folder("no such folder".into()));
    }
    let limits = Limits::read(limits).map_err(|e| Error::Sizing(e.to_string()))?;
    let tables = Tables::read(tables).map_err(|e| folder(e.to_string()))?;
    let sized = design::size(&limits, &tables).map_err(|e| Error::Sizing(e.to_string()))?;
    Ok((limits, sized))
}

/// The sizes that the blocks draw: those that sizing returns, with every
/// field that the size set `set` gives in their place. The set is read
/// first, so that a broken set is named before the tables are read.
pub fn sizes(limits: &Path, tables: &Path, set: Option<&Path>) -> Result<SizeSet> {
    let set = set.map(SizeFile::read).transpose()?;
    let (_, sized) = sized(limits, tables)?;
    let base = SizeSet {
        ota: sized.ota,
        bias: sized.bias,
    };
    match set {
        Some(set) => set.apply(&base),
        None => Ok(base),
    }
}

// ---------------------------------------------------------------- list ------

/// A primitive cell of the list. A block needs sizes and is refused here.
pub fn description(name: &str) -> Result<Description> {
    match name {
        "prim_nmos_array" => Ok(Description::UnitArray(unit_array(name, "sg13_hv_nmos", "VSS", 2)?)),
        "prim_pmos_array" => Ok(Description::UnitArray(unit_array(name, "sg13_hv_pmos", "VDD", 2)?)),
        "prim_nmos_row" => Ok(Description::UnitArray(unit_array(name, "sg13_hv_nmos", "VSS", 1)?)),
        "prim_pmos_row" => Ok(Description::UnitArray(unit_array(name, "sg13_hv_pmos", "VDD", 1)?)),
        "prim_pair" => Ok(Description::CentroidPair(prim_pair()?)),
        "prim_mirror" => Ok(Description::UnitArray(prim_mirror()?.array()?)),
        "prim_mirror_two_rows" => Ok(Description::UnitArray(prim_mirror_two_rows()?.array()?)),
        "prim_mirror_three_odd" => Ok(Description::UnitArray(prim_mirror_three_odd()?.array()?)),
        "prim_cap" => Ok(Description::CapArray(prim_cap())),
        "prim_cap_one" => Ok(Description::CapArray(prim_cap_one())),
        "prim_res" => Ok(Description::ResArray(prim_res())),
        "prim_route" => Ok(Description::ShieldedRoute(prim_route()?)),
        "prim_mirror_sources" => Ok(Description::UnitArray(prim_mirror_sources()?.array()?)),
        "prim_res_bulk" => Ok(Description::ResArray(prim_res_bulk())),
        "prim_stack" => Ok(Description::Stack(prim_stack()?)),
        "prim_kick" => Ok(Description::Stack(prim_kick()?)),
        _ if BLOCKS.contains(&name) => Err(Error::Description(format!("{name} is drawn from sizes"))),
        _ => Err(Error::UnknownCell(name.to_string())),
    }
}

/// A cell of the list, the blocks drawn with `sizes`. multa_ota and
/// multa_bias are drawn at the height of multa_afe, so that each is the same
/// cell alone as inside the floor.
pub fn description_sized(name: &str, sizes: &SizeSet) -> Result<Description> {
    let afe = || blocks::afe::floor(&sizes.ota, &sizes.bias);
    match name {
        "multa_ota" => Ok(Description::FloorBlock(FloorBlock::new(afe()?, "OTA")?)),
        "multa_bias" => Ok(Description::FloorBlock(FloorBlock::new(afe()?, "BIAS")?)),
        "multa_afe" => Ok(Description::Floor(afe()?)),
        _ => description(name),
    }
}

// ---------------------------------------------------------------- prim ------

/// One or two rows of four 5/1 um units, all in parallel.
fn unit_array(name: &str, model: &str, bulk: &str, rows: usize) -> Result<UnitArray> {
    let columns = 4;
    Ok(UnitArray {
        name: name.into(),
        unit: Mos::new(model, 5_000, 1_000)?,
        rows,
        columns,
        gate: "G".into(),
        source: "S".into(),
        drains: vec!["D".into(); rows * columns],
        sources: Vec::new(),
        bulk: bulk.into(),
        ports: names(&["D", "G", "S", bulk]),
    })
}

/// Four 10/2 um units for each of the two devices.
fn prim_pair() -> Result<CentroidPair> {
    Ok(CentroidPair {
        name: "prim_pair".into(),
        unit: Mos::new("sg13_hv_nmos", 10_000, 2_000)?,
        units: 4,
        gate_a: "INP".into(),
        gate_b: "INN".into(),
        drain_a: "DA".into(),
        drain_b: "DB".into(),
        source: "S".into(),
        bulk: "VSS".into(),
    })
}

/// PMOS mirror: a diode of 2 units and outputs of 2 and 4 units, 10/2 um each.
fn prim_mirror() -> Result<RatioMirror> {
    Ok(RatioMirror {
        name: "prim_mirror".into(),
        unit: Mos::new("sg13_hv_pmos", 10_000, 2_000)?,
        diode: ("D".into(), 2),
        outputs: vec![("O1".into(), 2), ("O2".into(), 4)],
        source: "VDD".into(),
        sources: Vec::new(),
        bulk: "VDD".into(),
        rows: 1,
    })
}

/// PMOS mirror in two rows: a diode of 2 units and outputs of 3 and 5 units,
/// 10/2 um each, the two odd counts on the centre places.
fn prim_mirror_two_rows() -> Result<RatioMirror> {
    Ok(RatioMirror {
        name: "prim_mirror_two_rows".into(),
        outputs: vec![("O1".into(), 3), ("O2".into(), 5)],
        rows: 2,
        ..prim_mirror()?
    })
}

/// NMOS mirror in two rows as the IBN mirror of multa_bias: a diode and two
/// outputs of 3 units each, 10/1 um, the third odd count on balanced places.
fn prim_mirror_three_odd() -> Result<RatioMirror> {
    Ok(RatioMirror {
        name: "prim_mirror_three_odd".into(),
        unit: Mos::new("sg13_hv_nmos", 10_000, 1_000)?,
        diode: ("D".into(), 3),
        outputs: vec![("O1".into(), 3), ("O2".into(), 3)],
        source: "VSS".into(),
        sources: Vec::new(),
        bulk: "VSS".into(),
        rows: 2,
    })
}

/// Two groups of four 10 by 10 um MIM units in a ring of dummies.
fn prim_cap() -> CapArray {
    CapArray {
        name: "prim_cap".into(),
        w: 10_000,
        l: 10_000,
        units: 4,
        top_a: "TA".into(),
        top_b: Some("TB".into()),
        bottom: "BOT".into(),
        dummy: "VSS".into(),
    }
}

/// One group of eleven 10 by 10 um MIM units, 3 rows of 4 with one site left empty.
fn prim_cap_one() -> CapArray {
    CapArray {
        name: "prim_cap_one".into(),
        w: 10_000,
        l: 10_000,
        units: 11,
        top_a: "CZ".into(),
        top_b: None,
        bottom: "OUT".into(),
        dummy: "VSS".into(),
    }
}

/// Four 1 by 15.5 um rppd units in series, the unit of Rz.
fn prim_res() -> ResArray {
    ResArray {
        name: "prim_res".into(),
        w: 1_000,
        l: 15_500,
        units: 4,
        ends: ["A".into(), "B".into()],
        bulk: "VSS".into(),
    }
}

/// NMOS mirror in one row: a diode of 2 units on VSS, O1 of 4 units on its
/// own source S1 and O2 of 1 unit on VSS, 10/1 um each.
fn prim_mirror_sources() -> Result<RatioMirror> {
    Ok(RatioMirror {
        name: "prim_mirror_sources".into(),
        unit: Mos::new("sg13_hv_nmos", 10_000, 1_000)?,
        diode: ("D".into(), 2),
        outputs: vec![("O1".into(), 4), ("O2".into(), 1)],
        source: "VSS".into(),
        sources: vec![("O1".into(), "S1".into())],
        bulk: "VSS".into(),
        rows: 1,
    })
}

/// One 1 by 20.8 um rppd unit from A to the bulk net, as RS.
fn prim_res_bulk() -> ResArray {
    ResArray {
        name: "prim_res_bulk".into(),
        w: 1_000,
        l: 20_800,
        units: 1,
        ends: ["A".into(), "VSS".into()],
        bulk: "VSS".into(),
    }
}

/// A 60 um signal wire on Metal3 shielded by VSS, into a diode-connected NMOS.
fn prim_route() -> Result<ShieldedRoute> {
    let load = UnitArray {
        name: "prim_route_load".into(),
        unit: Mos::new("sg13_hv_nmos", 5_000, 1_000)?,
        rows: 1,
        columns: 1,
        gate: "SIG".into(),
        source: "VSS".into(),
        drains: vec!["SIG".into()],
        sources: Vec::new(),
        bulk: "VSS".into(),
        ports: vec!["SIG".into(), "VSS".into()],
    };
    Ok(ShieldedRoute {
        name: "prim_route".into(),
        signal: "SIG".into(),
        shield: "VSS".into(),
        length: 60_000,
        width: 500,
        space: 500,
        load: Some(load),
    })
}

/// Six 0.3/10 um PMOS units in series from VDD to OUT, as a start-up charger.
fn prim_stack() -> Result<Stack> {
    Ok(Stack {
        name: "prim_stack".into(),
        unit: Mos::new("sg13_hv_pmos", 300, 10_000)?,
        units: 6,
        gate: "G".into(),
        ends: ["VDD".into(), "OUT".into()],
        bulk: "VDD".into(),
    })
}

/// One 1/1 um NMOS unit from D to VSS, as a start-up kick.
fn prim_kick() -> Result<Stack> {
    Ok(Stack {
        name: "prim_kick".into(),
        unit: Mos::new("sg13_hv_nmos", 1_000, 1_000)?,
        units: 1,
        gate: "G".into(),
        ends: ["D".into(), "VSS".into()],
        bulk: "VSS".into(),
    })
}
