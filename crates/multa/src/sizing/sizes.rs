// ----------------------------------------------------------------------------
// sizes.rs    unit devices and unit counts of the blocks
// ----------------------------------------------------------------------------

use crate::error::Result;
use crate::netlist::Mos;

/// Unit devices and unit counts of multa_ota.
#[derive(Clone, Debug)]
pub struct OtaSizes {
    pub pair: Mos,
    pub pair_units: usize,
    pub load: Mos,
    pub load_units: usize,
    pub driver: Mos,
    pub driver_units: usize,
    pub sink: Mos,
    pub bias_units: usize,
    pub tail_units: usize,
    pub sink_units: usize,
    pub miller: (i64, i64),
    pub miller_units: usize,
    pub nulling: (i64, i64),
    pub nulling_units: usize,
    /// Rows of the load and bias mirrors, one or two.
    pub load_rows: usize,
    pub bias_rows: usize,
}

impl OtaSizes {
    /// The sizes of the first sign-off, for the unit devices and the tests.
    pub fn sg13g2() -> Result<OtaSizes> {
        Ok(OtaSizes {
            pair: Mos::new("sg13_hv_nmos", 10_000, 2_000)?,
            pair_units: 4,
            load: Mos::new("sg13_hv_pmos", 10_000, 2_000)?,
            load_units: 2,
            driver: Mos::new("sg13_hv_pmos", 10_000, 1_000)?,
            driver_units: 36,
            sink: Mos::new("sg13_hv_nmos", 10_000, 1_000)?,
            bias_units: 5,
            tail_units: 10,
            sink_units: 40,
            miller: (10_000, 10_000),
            miller_units: 10,
            nulling: (1_000, 15_500),
            nulling_units: 1,
            load_rows: 1,
            bias_rows: 2,
        })
    }
}

/// Unit devices and unit counts of multa_bias.
#[derive(Clone, Debug)]
pub struct BiasSizes {
    pub core: Mos,
    pub core_units: usize,
    pub ratio: usize,
    pub source: (i64, i64),
    pub source_units: usize,
    pub mirror: Mos,
    pub mirror_units: usize,
    pub sink: Mos,
    pub sink_units: usize,
    pub charge: Mos,
    pub charge_stack: usize,
    pub kick: Mos,
    pub sense_units: usize,
    /// Rows of the core, the mirror tree and the IBN mirror, one or two.
    pub core_rows: usize,
    pub mirror_rows: usize,
    pub sink_rows: usize,
}

impl BiasSizes {
    /// The sizes of the first sign-off, for the unit devices and the tests.
    pub fn sg13g2() -> Result<BiasSizes> {
        Ok(BiasSizes {
            core: Mos::new("sg13_hv_nmos", 10_000, 1_000)?,
            core_units: 10,
            ratio: 4,
            source: (1_000, 20_800),
            source_units: 1,
            mirror: Mos::new("sg13_hv_pmos", 10_000, 2_000)?,
            mirror_units: 2,
            sink: Mos::new("sg13_hv_nmos", 10_000, 1_000)?,
            sink_units: 3,
            charge: Mos::new("sg13_hv_pmos", 300, 10_000)?,
            charge_stack: 6,
            kick: Mos::new("sg13_hv_nmos", 1_000, 1_000)?,
            sense_units: 1,
            core_rows: 2,
            mirror_rows: 1,
            sink_rows: 2,
        })
    }
}
