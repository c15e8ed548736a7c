// ----------------------------------------------------------------------------
// afe.rs    top cell of reference and OTA
// ----------------------------------------------------------------------------

use crate::blocks::bias::{self, BiasSizes};
use crate::blocks::ota::{self, OtaSizes};
use crate::error::Result;
use crate::floor::{Floor, Member};
use crate::netlist::{names, Circuit};
use crate::prim::Primitive;

/// Ports of multa_afe in the order of its .subckt line and its symbol.
pub const PORTS: &[&str] = &["INP", "INN", "OUT", "IBP1", "IBP2", "IBN1", "IBN2", "VDD", "VSS"];

/// multa_afe: the reference left of the OTA, IBIAS shielded across the gap,
/// and the reference's gate lines PGATE and NGATE labelled for the held
/// start-up bench without being ports.
pub fn floor(ota_sizes: &OtaSizes, bias_sizes: &BiasSizes) -> Result<Floor> {
    let bias = bias::block(bias_sizes)?;
    let ota = ota::block(ota_sizes)?;
    Ok(Floor {
        name: "multa_afe".into(),
        ports: names(PORTS),
        members: vec![
            Member {
                instance: "BIAS".into(),
                block: bias,
                nets: names(&["IBIAS", "IBP1", "IBP2", "IBN1", "IBN2", "PGATE", "NGATE", "VDD", "VSS"]),
            },
            Member {
                instance: "OTA".into(),
                block: ota,
                nets: names(&["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]),
            },
        ],
        labels: names(&["PGATE", "NGATE"]),
        power: "VDD".into(),
        ground: "VSS".into(),
    })
}

/// The netlist of multa_afe, made from the same floor as its layout.
pub fn circuit(ota_sizes: &OtaSizes, bias_sizes: &BiasSizes) -> Result<Circuit> {
    floor(ota_sizes, bias_sizes)?.circuit()
}
