// ----------------------------------------------------------------------------
// lib.rs    MULTA analog layout primitives for IHP SG13G2
// ----------------------------------------------------------------------------

pub mod blocks;
pub mod build;
pub mod cell;
pub mod cells;
pub mod error;
pub mod floor;
pub mod geom;
pub mod leaf;
pub mod netlist;
pub mod prim;
pub mod sizing;
pub mod symbol;
pub mod tech;
pub mod tile;

pub use error::{Error, Result};
