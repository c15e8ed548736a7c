// ----------------------------------------------------------------------------
// mod.rs    hand sizing of the OTA
// ----------------------------------------------------------------------------

pub mod allocation;
pub mod design;
pub mod equations;
pub mod error;
pub mod fit;
pub mod level1;
pub mod notes;
pub mod ota;
pub mod report;
pub mod sg13g2;
pub mod sizes;
pub mod spec;
pub mod tables;
pub mod widths;

pub use allocation::Allocation;
pub use error::{Result, SizingError};
pub use level1::{Channel, Level1};
pub use notes::notes_example;
pub use ota::{design, Device, OperatingPoint, OtaDesign, OtaInputs, SecondPole};
pub use widths::{nanometres, units_of_length};

/// Fails unless VALUE lies within RELATIVE of EXPECTED.
#[cfg(test)]
pub(crate) fn close(value: f64, expected: f64, relative: f64) {
    assert!(
        ((value - expected) / expected).abs() < relative,
        "{value:e} is not within {relative:e} of {expected:e}"
    );
}
