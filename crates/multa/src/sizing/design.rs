// ----------------------------------------------------------------------------
// design.rs    unit counts of the blocks from a specification
// ----------------------------------------------------------------------------

use super::error::{Result, SizingError};
use super::sizes::{BiasSizes, OtaSizes};
use super::spec::Limits;
use super::tables::Tables;

/// The figure of one row at one corner, in the row's unit.
#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    pub corner: String,
    pub row: String,
    pub value: f64,
    pub unit: String,
}

#[derive(Clone, Debug)]
pub struct Sized {
    pub ota: OtaSizes,
    pub bias: BiasSizes,
    pub predicted: Vec<Predicted>,
}

/// The sizes of the first sign-off, whatever the limits and the tables,
/// and no predicted figure.
pub fn size(_limits: &Limits, _tables: &Tables) -> Result<Sized> {
    let refused = |error: crate::Error| SizingError::Input {
        origin: "sizes".into(),
        cause: error.to_string(),
    };
    Ok(Sized {
        ota: OtaSizes::sg13g2().map_err(refused)?,
        bias: BiasSizes::sg13g2().map_err(refused)?,
        predicted: Vec::new(),
    })
}
