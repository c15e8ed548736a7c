// ----------------------------------------------------------------------------
// tables.rs    device tables of one unit at every corner
// ----------------------------------------------------------------------------

use std::path::Path;

use super::error::{Result, SizingError};
use crate::tech::MosKind;

/// Small-signal figures of one unit at one bias, in SI units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Operating {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgg: f64,
    pub cgd: f64,
    pub cdb: f64,
}

/// The table of one kind and length at one corner. This version reads the
/// header alone and holds no rows, so every lookup is refused.
#[derive(Clone, Debug)]
pub struct DeviceTable {
    kind: MosKind,
    length_nm: i64,
    corner: String,
    origin: String,
}

fn refused(origin: &str, cause: impl Into<String>) -> SizingError {
    SizingError::Input {
        origin: origin.to_string(),
        cause: cause.into(),
    }
}

impl DeviceTable {
    pub fn parse(text: &str, origin: &str) -> Result<DeviceTable> {
        let mut kind = None;
        let mut length_nm = None;
        let mut corner = None;
        for line in text.lines().filter_map(|line| line.strip_prefix("# ")) {
            match line.split_once(' ') {
                Some(("kind", "nmos")) => kind = Some(MosKind::HvNmos),
                Some(("kind", "pmos")) => kind = Some(MosKind::HvPmos),
                Some(("length_nm", value)) => length_nm = value.trim().parse().ok(),
                Some(("corner", value)) => corner = Some(value.trim().to_string()),
                _ => {}
            }
        }
        match (kind, length_nm, corner) {
            (Some(kind), Some(length_nm), Some(corner)) => Ok(DeviceTable {
                kind,
                length_nm,
                corner,
                origin: origin.to_string(),
            }),
            _ => Err(refused(origin, "no kind, length_nm or corner in the header")),
        }
    }

    pub fn read(path: &Path) -> Result<DeviceTable> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| refused(&origin, e.to_string()))?;
        DeviceTable::parse(&text, &origin)
    }

    pub fn kind(&self) -> MosKind {
        self.kind
    }

    pub fn length_nm(&self) -> i64 {
        self.length_nm
    }

    pub fn corner(&self) -> &str {
        &self.corner
    }

    pub fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Operating> {
        Err(refused(
            &self.origin,
            format!("no rows read, so no figures at VGS = {vgs} V, VDS = {vds} V, VSB = {vsb} V"),
        ))
    }

    pub fn vgs_at(&self, id: f64, vds: f64, vsb: f64) -> Result<f64> {
        Err(refused(
            &self.origin,
            format!("no rows read, so no VGS for ID = {id:e} A at VDS = {vds} V, VSB = {vsb} V"),
        ))
    }
}

/// Every table of a folder. This version checks that the folder exists and
/// reads none of its files.
#[derive(Clone, Debug, Default)]
pub struct Tables {
    tables: Vec<DeviceTable>,
}

impl Tables {
    pub fn read(dir: &Path) -> Result<Tables> {
        if !dir.is_dir() {
            return Err(refused(&dir.display().to_string(), "no such folder"));
        }
        Ok(Tables::default())
    }

    pub fn from_tables(tables: Vec<DeviceTable>) -> Tables {
        Tables { tables }
    }

    pub fn device(&self, corner: &str, kind: MosKind, length_nm: i64) -> Result<&DeviceTable> {
        self.tables
            .iter()
            .find(|table| table.corner == corner && table.kind == kind && table.length_nm == length_nm)
            .ok_or_else(|| {
                refused(
                    "device tables",
                    format!("no {} table at L = {length_nm} nm at {corner}", kind.model()),
                )
            })
    }
}
