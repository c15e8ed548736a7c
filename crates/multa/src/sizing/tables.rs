// ----------------------------------------------------------------------------
// tables.rs    device tables of one hv MOS unit per corner
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::error::{input, Result};
use crate::tech::MosKind;

const COLUMNS: [&str; 10] = ["vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "cgg", "cgd", "cdb"];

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

impl Operating {
    fn from_values(values: [f64; 7]) -> Operating {
        let [id, gm, gds, gmb, cgg, cgd, cdb] = values;
        Operating {
            id,
            gm,
            gds,
            gmb,
            cgg,
            cgd,
            cdb,
        }
    }
}

/// One unit of one kind and length at one corner, on a regular grid of VGS,
/// VDS and VSB. PMOS voltages and currents are magnitudes.
#[derive(Clone, Debug)]
pub struct DeviceTable {
    origin: String,
    kind: MosKind,
    length_nm: i64,
    corner: String,
    vgs: Vec<f64>,
    vds: Vec<f64>,
    vsb: Vec<f64>,
    points: Vec<[f64; 7]>,
}

// ---------------------------------------------------------------- reading ---

fn header<'a>(fields: &'a BTreeMap<String, String>, origin: &str, key: &str) -> Result<&'a str> {
    fields
        .get(key)
        .map(String::as_str)
        .ok_or_else(|| input(origin, key, "missing from the header"))
}

/// The distinct values of one axis in the order the rows give them.
fn axis(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut axis: Vec<f64> = Vec::new();
    for value in values {
        if !axis.iter().any(|seen| (seen - value).abs() < 1e-9) {
            axis.push(value);
        }
    }
    axis
}

impl DeviceTable {
    pub fn parse(text: &str, origin: &str) -> Result<DeviceTable> {
        let mut fields = BTreeMap::new();
        let mut columns = None;
        let mut rows: Vec<[f64; 10]> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let line_name = format!("line {}", index + 1);
            let line = line.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                let mut words = comment.split_whitespace();
                if let (Some(key), Some(value)) = (words.next(), words.next()) {
                    fields.insert(key.to_string(), value.to_string());
                }
                continue;
            }
            if columns.is_none() {
                let names: Vec<&str> = line.split_whitespace().collect();
                if names != COLUMNS {
                    return Err(input(
                        origin,
                        &line_name,
                        format!("columns {names:?} in place of {COLUMNS:?}"),
                    ));
                }
                columns = Some(names.len());
                continue;
            }
            let mut row = [0.0; 10];
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != COLUMNS.len() {
                return Err(input(
                    origin,
                    &line_name,
                    format!("{} values in place of 10", words.len()),
                ));
            }
            for (slot, (word, name)) in row.iter_mut().zip(words.iter().zip(COLUMNS)) {
                *slot = word
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| input(origin, &line_name, format!("{name} = {word} is no number")))?;
            }
            rows.push(row);
        }
        if columns.is_none() || rows.is_empty() {
            return Err(input(origin, "rows", "the table holds no rows"));
        }

        let kind = match header(&fields, origin, "kind")? {
            "nmos" => MosKind::HvNmos,
            "pmos" => MosKind::HvPmos,
            other => return Err(input(origin, "kind", format!("{other} is neither nmos nor pmos"))),
        };
        let length_nm = header(&fields, origin, "length_nm")?
            .parse::<i64>()
            .map_err(|error| input(origin, "length_nm", error))?;
        let corner = header(&fields, origin, "corner")?.to_string();

        let vgs = axis(rows.iter().map(|row| row[0]));
        let vds = axis(rows.iter().map(|row| row[1]));
        let vsb = axis(rows.iter().map(|row| row[2]));
        if rows.len() != vgs.len() * vds.len() * vsb.len() {
            return Err(input(origin, "rows", "the rows do not fill a regular grid"));
        }
        for (name, values) in [("vgs", &vgs), ("vds", &vds), ("vsb", &vsb)] {
            if values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(input(origin, name, "the axis does not rise"));
            }
        }
        let mut points = Vec::with_capacity(rows.len());
        for (index, row) in rows.iter().enumerate() {
            let expected = [
                vgs[index % vgs.len()],
                vds[(index / vgs.len()) % vds.len()],
                vsb[index / (vgs.len() * vds.len())],
            ];
            if row[..3]
                .iter()
                .zip(expected)
                .any(|(value, grid)| (value - grid).abs() > 1e-9)
            {
                return Err(input(
                    origin,
                    "rows",
                    format!("row {} is out of the grid order", index + 1),
                ));
            }
            let mut values = [0.0; 7];
            values.copy_from_slice(&row[3..]);
            points.push(values);
        }
        Ok(DeviceTable {
            origin: origin.to_string(),
            kind,
            length_nm,
            corner,
            vgs,
            vds,
            vsb,
            points,
        })
    }

    pub fn read(path: &Path) -> Result<DeviceTable> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| input(&origin, "file", error))?;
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

    // ------------------------------------------------------- interpolation ---

    fn point(&self, gate: usize, drain: usize, bulk: usize) -> &[f64; 7] {
        &self.points[(bulk * self.vds.len() + drain) * self.vgs.len() + gate]
    }

    /// The cell of AXIS that holds VALUE and the fraction across it.
    fn cell(&self, name: &str, axis: &[f64], value: f64) -> Result<(usize, f64)> {
        let (first, last) = (axis[0], axis[axis.len() - 1]);
        let slack = 1e-9;
        if !(value >= first - slack && value <= last + slack) {
            return Err(input(
                &self.origin,
                name,
                format!("{value} V lies outside the grid of {first} V to {last} V"),
            ));
        }
        if axis.len() == 1 {
            return Ok((0, 0.0));
        }
        let index = axis.partition_point(|grid| *grid <= value).clamp(1, axis.len() - 1) - 1;
        let fraction = ((value - axis[index]) / (axis[index + 1] - axis[index])).clamp(0.0, 1.0);
        Ok((index, fraction))
    }

    /// Figures at one bias, interpolated across the grid.
    ///
    /// Positive figures are interpolated in their logarithm, because current
    /// and conductance change by decades across the VGS steps in weak
    /// inversion.
    pub fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Operating> {
        let (gate, across_gate) = self.cell("vgs", &self.vgs, vgs)?;
        let (drain, across_drain) = self.cell("vds", &self.vds, vds)?;
        let (bulk, across_bulk) = self.cell("vsb", &self.vsb, vsb)?;
        let next = |index: usize, axis: &[f64]| (index + 1).min(axis.len() - 1);

        let mut values = [0.0; 7];
        for (column, value) in values.iter_mut().enumerate() {
            let mut logarithmic = true;
            let mut corners = [(0.0, 0.0); 8];
            for (slot, corner) in corners.iter_mut().enumerate() {
                let g = if slot & 1 == 0 { gate } else { next(gate, &self.vgs) };
                let d = if slot & 2 == 0 { drain } else { next(drain, &self.vds) };
                let b = if slot & 4 == 0 { bulk } else { next(bulk, &self.vsb) };
                let weight = (if slot & 1 == 0 { 1.0 - across_gate } else { across_gate })
                    * (if slot & 2 == 0 {
                        1.0 - across_drain
                    } else {
                        across_drain
                    })
                    * (if slot & 4 == 0 { 1.0 - across_bulk } else { across_bulk });
                let figure = self.point(g, d, b)[column];
                logarithmic &= figure > 0.0;
                *corner = (weight, figure);
            }
            *value = if logarithmic {
                corners
                    .iter()
                    .map(|(weight, figure)| weight * figure.ln())
                    .sum::<f64>()
                    .exp()
            } else {
                corners.iter().map(|(weight, figure)| weight * figure).sum()
            };
        }
        Ok(Operating::from_values(values))
    }

    /// The VGS that gives the drain current ID per unit, by bisection.
    pub fn vgs_at(&self, id: f64, vds: f64, vsb: f64) -> Result<f64> {
        let (mut low, mut high) = (self.vgs[0], self.vgs[self.vgs.len() - 1]);
        let lowest = self.at(low, vds, vsb)?.id;
        let highest = self.at(high, vds, vsb)?.id;
        if !(id > lowest && id < highest) {
            return Err(input(
                &self.origin,
                "id",
                format!("{id:e} A lies outside {lowest:e} A to {highest:e} A at VDS = {vds} V and VSB = {vsb} V"),
            ));
        }
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if self.at(middle, vds, vsb)?.id < id {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

// ---------------------------------------------------------------- tables ----

/// Every device table of a build, by corner, kind and length.
#[derive(Clone, Debug, Default)]
pub struct Tables {
    tables: Vec<DeviceTable>,
}

fn tables_below(folder: &Path, found: &mut Vec<PathBuf>) -> Result<()> {
    let origin = folder.display().to_string();
    let entries = std::fs::read_dir(folder).map_err(|error| input(&origin, "folder", error))?;
    for entry in entries {
        let path = entry.map_err(|error| input(&origin, "folder", error))?.path();
        if path.is_dir() {
            tables_below(&path, found)?;
        } else if path.extension().is_some_and(|extension| extension == "tsv") {
            found.push(path);
        }
    }
    Ok(())
}

impl Tables {
    pub fn read(dir: &Path) -> Result<Tables> {
        let mut paths = Vec::new();
        tables_below(dir, &mut paths)?;
        paths.sort();
        if paths.is_empty() {
            return Err(input(&dir.display().to_string(), "tables", "no .tsv table below it"));
        }
        let tables = paths
            .iter()
            .map(|path| DeviceTable::read(path))
            .collect::<Result<_>>()?;
        Ok(Tables::from_tables(tables))
    }

    pub fn from_tables(tables: Vec<DeviceTable>) -> Tables {
        Tables { tables }
    }

    pub fn device(&self, corner: &str, kind: MosKind, length_nm: i64) -> Result<&DeviceTable> {
        self.tables
            .iter()
            .find(|table| table.corner == corner && table.kind == kind && table.length_nm == length_nm)
            .ok_or_else(|| {
                input(
                    "device tables",
                    corner,
                    format!("no table of {} at L = {length_nm} nm", kind.model()),
                )
            })
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "# kind nmos\n# length_nm 1000\n# corner tt\nvgs vds vsb id gm gds gmb cgg cgd cdb\n\
                        0 1 0 1e-9 1e-8 1e-10 1e-9 1e-15 1e-16 1e-15\n\
                        1 1 0 1e-5 1e-4 1e-7 1e-5 2e-15 1e-16 1e-15\n";

    #[test]
    fn interpolates_current_in_its_logarithm() {
        let table = DeviceTable::parse(TEXT, "test.tsv").unwrap();
        let point = table.at(0.5, 1.0, 0.0).unwrap();
        assert!((point.id / 1e-7 - 1.0).abs() < 1e-9, "{}", point.id);
        let vgs = table.vgs_at(1e-7, 1.0, 0.0).unwrap();
        assert!((vgs - 0.5).abs() < 1e-9, "{vgs}");
    }

    #[test]
    fn bias_outside_the_grid_is_refused() {
        let table = DeviceTable::parse(TEXT, "test.tsv").unwrap();
        let error = table.at(1.5, 1.0, 0.0).unwrap_err();
        assert_eq!(error.parameter(), "vgs");
        assert!(table.vgs_at(1e-3, 1.0, 0.0).is_err());
    }

    #[test]
    fn garbled_table_is_refused() {
        let error = DeviceTable::parse(&TEXT.replace("1e-5 1e-4", "1e-5 many"), "test.tsv").unwrap_err();
        assert!(error.to_string().contains("test.tsv: line 6"), "{error}");
        let error = DeviceTable::parse(&TEXT.replace("# kind nmos\n", ""), "test.tsv").unwrap_err();
        assert_eq!(error.parameter(), "kind");
    }
}
