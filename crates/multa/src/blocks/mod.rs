// ----------------------------------------------------------------------------
// blocks/mod.rs    the OTA, the reference and the top cell
// ----------------------------------------------------------------------------

pub mod afe;
pub mod bias;
pub mod ota;
pub mod sizes;
