// ----------------------------------------------------------------------------
// tables.rs    device tables of the hv MOS units
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use crate::sizing::error::{positive, Result, SizingError};
use crate::tech::MosKind;

// ---------------------------------------------------------------- format ----

/// Header keys, each on its own line "# KEY VALUE", in this order.
const KEYS: [&str; 7] = ["kind", "model", "width_nm", "length_nm", "corner", "process", "temp"];

/// Column line after the header.
const COLUMNS: [&str; 10] = ["vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "cgg", "cgd", "cdb"];

/// Width of the unit that every table describes, in nm.
const UNIT_WIDTH_NM: i64 = 10_000;

// Slack on grid voltages read back with six digits, in V
const VOLTAGE_TOLERANCE: f64 = 1e-6;

// Bisection of vgs_at stops within this VGS interval, in V
const VGS_RESOLUTION: f64 = 1e-9;

// ---------------------------------------------------------------- tables ----

/// Small-signal figures of one unit at one bias, in SI units. For a PMOS the
/// current is a magnitude, so every figure is positive where the unit conducts.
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
    fn from_array(values: [f64; 7]) -> Operating {
        Operating {
            id: values[0],
            gm: values[1],
            gds: values[2],
            gmb: values[3],
            cgg: values[4],
            cgd: values[5],
            cdb: values[6],
        }
    }
}

/// One unit of one kind and length at one corner, sampled on a regular grid
/// of VGS, VDS and VSB (VSG, VSD and VBS for a PMOS). The steps of an axis
/// may differ along it, and every combination of the three axes is present.
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceTable {
    origin: String,
    kind: MosKind,
    length_nm: i64,
    corner: String,
    vgs: Vec<f64>,
    vds: Vec<f64>,
    vsb: Vec<f64>,
    /// figures in the order of `Operating`, VGS fastest, then VDS, then VSB
    values: Vec<[f64; 7]>,
}

/// Every table of a folder, found by corner, kind and length.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Tables {
    tables: Vec<DeviceTable>,
}

// ---------------------------------------------------------------- reading ---

fn format_error(origin: &str, line: usize, problem: String) -> SizingError {
    SizingError::Table {
        origin: origin.to_string(),
        line,
        problem,
    }
}

/// The value of the header line "# KEY VALUE" that KEYS expects at this place.
fn header_value<'a>(origin: &str, line: usize, text: &'a str, key: &str) -> Result<&'a str> {
    let fields: Vec<&str> = text.split_whitespace().collect();
    match fields.as_slice() {
        ["#", found, value] if *found == key => Ok(value),
        _ => Err(format_error(
            origin,
            line,
            format!("expected the header line '# {key} VALUE', found '{text}'"),
        )),
    }
}

fn header_number(origin: &str, line: usize, key: &str, value: &str) -> Result<f64> {
    match value.parse::<f64>() {
        Ok(number) if number.is_finite() => Ok(number),
        _ => Err(format_error(origin, line, format!("{key} '{value}' is not a number"))),
    }
}

fn header_nanometres(origin: &str, line: usize, key: &str, value: &str) -> Result<i64> {
    match value.parse::<i64>() {
        Ok(number) if number > 0 => Ok(number),
        _ => Err(format_error(
            origin,
            line,
            format!("{key} '{value}' is not a length in nm"),
        )),
    }
}

/// The strictly rising axis of the rows at `first + k step`, checked against
/// every later row in `regular_grid`.
fn axis(rows: &[(usize, [f64; 10])], column: usize, first: usize, step: usize, count: usize) -> Vec<f64> {
    (0..count).map(|index| rows[first + index * step].1[column]).collect()
}

fn rising(origin: &str, name: &str, values: &[f64], lines: impl Fn(usize) -> usize) -> Result<()> {
    if values.len() < 2 {
        return Err(format_error(
            origin,
            lines(0),
            format!("the grid has a single {name} value"),
        ));
    }
    for index in 1..values.len() {
        if values[index] <= values[index - 1] {
            return Err(format_error(
                origin,
                lines(index),
                format!("{name} = {} does not rise above {}", values[index], values[index - 1]),
            ));
        }
    }
    Ok(())
}

fn same(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= VOLTAGE_TOLERANCE
}

impl DeviceTable {
    pub fn read(path: &Path) -> Result<DeviceTable> {
        let origin = path.display().to_string();
        let text =
            std::fs::read_to_string(path).map_err(|cause| format_error(&origin, 0, format!("cannot read: {cause}")))?;
        DeviceTable::parse(&text, &origin)
    }

    /// Reads the header lines of KEYS, the line of COLUMNS and the rows, and
    /// refuses a table whose rows do not form the full grid of their axes in
    /// the order VSB slowest, then VDS, then VGS. ORIGIN names the text in errors.
    pub fn parse(text: &str, origin: &str) -> Result<DeviceTable> {
        let mut lines = text.split('\n').enumerate().map(|(index, line)| (index + 1, line));
        let mut next = |wanted: &str| {
            lines
                .by_ref()
                .find(|(_, line)| !line.trim().is_empty())
                .ok_or_else(|| format_error(origin, 0, format!("ends before {wanted}")))
        };

        // header
        let mut values = Vec::new();
        for key in KEYS {
            let (line, content) = next(&format!("the header line '# {key}'"))?;
            values.push((line, header_value(origin, line, content, key)?));
        }
        let kind = match values[0].1 {
            "nmos" => MosKind::HvNmos,
            "pmos" => MosKind::HvPmos,
            other => {
                return Err(format_error(
                    origin,
                    values[0].0,
                    format!("kind '{other}' is neither nmos nor pmos"),
                ))
            }
        };
        if MosKind::from_model(values[1].1) != Some(kind) {
            return Err(format_error(
                origin,
                values[1].0,
                format!(
                    "model '{}' is not the {} model {}",
                    values[1].1,
                    values[0].1,
                    kind.model()
                ),
            ));
        }
        let width_nm = header_nanometres(origin, values[2].0, "width_nm", values[2].1)?;
        if width_nm != UNIT_WIDTH_NM {
            return Err(format_error(
                origin,
                values[2].0,
                format!("width_nm {width_nm} is not the unit width of {UNIT_WIDTH_NM} nm"),
            ));
        }
        let length_nm = header_nanometres(origin, values[3].0, "length_nm", values[3].1)?;
        let corner = values[4].1.to_string();
        header_number(origin, values[6].0, "temp", values[6].1)?;

        // columns
        let (line, content) = next("the column line")?;
        let columns: Vec<&str> = content.split_whitespace().collect();
        if columns != COLUMNS {
            return Err(format_error(
                origin,
                line,
                format!("columns '{}', expected '{}'", columns.join(" "), COLUMNS.join(" ")),
            ));
        }

        // rows
        let mut rows: Vec<(usize, [f64; 10])> = Vec::new();
        for (line, content) in lines {
            if content.trim().is_empty() {
                continue;
            }
            // Split on tabs where the row is tab-separated, because
            // split_whitespace takes ten times as long in a debug build.
            let content = content.trim_end_matches('\r');
            let fields: Box<dyn Iterator<Item = &str>> = if content.contains('\t') {
                Box::new(content.split('\t'))
            } else {
                Box::new(content.split_whitespace())
            };
            let mut row = [0.0; 10];
            let mut count = 0;
            for field in fields {
                if count == row.len() {
                    return Err(format_error(origin, line, format!("more than {} numbers", row.len())));
                }
                row[count] = match field.parse::<f64>() {
                    Ok(number) if number.is_finite() => number,
                    _ => {
                        return Err(format_error(
                            origin,
                            line,
                            format!("{} '{field}' is not a number", COLUMNS[count]),
                        ))
                    }
                };
                count += 1;
            }
            if count != row.len() {
                return Err(format_error(
                    origin,
                    line,
                    format!("{count} numbers, expected {}", row.len()),
                ));
            }
            rows.push((line, row));
        }
        if rows.is_empty() {
            return Err(format_error(origin, 0, "holds no rows".to_string()));
        }

        let (vgs, vds, vsb) = regular_grid(origin, &rows)?;
        Ok(DeviceTable {
            origin: origin.to_string(),
            kind,
            length_nm,
            corner,
            vgs,
            vds,
            vsb,
            values: rows
                .iter()
                .map(|(_, row)| [row[3], row[4], row[5], row[6], row[7], row[8], row[9]])
                .collect(),
        })
    }
}

/// The three axes of ROWS, taken from the first VGS sweep, the first VSB
/// block and the starts of the VSB blocks, once every row is found at its
/// place on them.
fn regular_grid(origin: &str, rows: &[(usize, [f64; 10])]) -> Result<(Vec<f64>, Vec<f64>, Vec<f64>)> {
    let first = rows[0].1;
    let sweep = rows
        .iter()
        .take_while(|(_, row)| same(row[1], first[1]) && same(row[2], first[2]))
        .count();
    let vgs = axis(rows, 0, 0, 1, sweep);
    rising(origin, "VGS", &vgs, |index| rows[index].0)?;

    let sweeps = (0..rows.len() / sweep)
        .take_while(|index| same(rows[index * sweep].1[2], first[2]))
        .count();
    let vds = axis(rows, 1, 0, sweep, sweeps);
    rising(origin, "VDS", &vds, |index| rows[index * sweep].0)?;

    let block = sweep * sweeps;
    let vsb = axis(rows, 2, 0, block, rows.len().div_ceil(block));
    rising(origin, "VSB", &vsb, |index| rows[index * block].0)?;

    for (index, (line, row)) in rows.iter().enumerate() {
        let expected = [vgs[index % sweep], vds[index / sweep % sweeps], vsb[index / block]];
        if !(0..3).all(|column| same(row[column], expected[column])) {
            return Err(format_error(
                origin,
                *line,
                format!(
                    "VGS, VDS, VSB = {}, {}, {} is off the regular grid, which has {}, {}, {} here",
                    row[0], row[1], row[2], expected[0], expected[1], expected[2]
                ),
            ));
        }
    }
    if rows.len() != block * vsb.len() {
        return Err(format_error(
            origin,
            rows[rows.len() - 1].0,
            format!(
                "the grid of {} VGS by {} VDS by {} VSB values ends after {} of its {} rows",
                vgs.len(),
                vds.len(),
                vsb.len(),
                rows.len(),
                block * vsb.len()
            ),
        ));
    }
    Ok((vgs, vds, vsb))
}

// ------------------------------------------------------------ interpolation -

/// First index and Lagrange weights of the cubic through the four points of
/// AXIS around X, moved inward at the ends. An axis of fewer points gives a
/// polynomial through all of them.
fn stencil(axis: &[f64], x: f64) -> (usize, usize, [f64; 4]) {
    let count = axis.len().min(4);
    let interval = axis.partition_point(|&node| node <= x).clamp(1, axis.len() - 1) - 1;
    let start = interval.saturating_sub(1).min(axis.len() - count);
    let mut weights = [0.0; 4];
    for (j, weight) in weights.iter_mut().enumerate().take(count) {
        *weight = (0..count)
            .filter(|&k| k != j)
            .map(|k| (x - axis[start + k]) / (axis[start + j] - axis[start + k]))
            .product();
    }
    (start, count, weights)
}

impl DeviceTable {
    pub fn kind(&self) -> MosKind {
        self.kind
    }

    pub fn length_nm(&self) -> i64 {
        self.length_nm
    }

    pub fn corner(&self) -> &str {
        self.corner.as_str()
    }

    /// Axis names as the unit sees them, VSG, VSD and VBS for a PMOS.
    fn names(&self) -> [&'static str; 3] {
        match self.kind {
            MosKind::HvNmos => ["VGS", "VDS", "VSB"],
            MosKind::HvPmos => ["VSG", "VSD", "VBS"],
        }
    }

    fn within(&self, name: &str, axis: &[f64], value: f64) -> Result<f64> {
        let (low, high) = (axis[0], axis[axis.len() - 1]);
        if value.is_finite() && value >= low - VOLTAGE_TOLERANCE && value <= high + VOLTAGE_TOLERANCE {
            Ok(value.clamp(low, high))
        } else {
            Err(SizingError::OffTable {
                parameter: name.to_string(),
                value,
                low,
                high,
                origin: self.origin.clone(),
            })
        }
    }

    fn value(&self, index_vgs: usize, index_vds: usize, index_vsb: usize) -> &[f64; 7] {
        &self.values[(index_vsb * self.vds.len() + index_vds) * self.vgs.len() + index_vgs]
    }

    /// Cubic interpolation in each of VGS, VDS and VSB, so a polynomial of
    /// degree three in each is met exactly. A bias outside the grid is refused.
    pub fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Operating> {
        let names = self.names();
        let vgs = self.within(names[0], &self.vgs, vgs)?;
        let vds = self.within(names[1], &self.vds, vds)?;
        let vsb = self.within(names[2], &self.vsb, vsb)?;
        Ok(self.interpolate(vgs, vds, vsb))
    }

    fn interpolate(&self, vgs: f64, vds: f64, vsb: f64) -> Operating {
        let (start_g, count_g, weights_g) = stencil(&self.vgs, vgs);
        let (start_d, count_d, weights_d) = stencil(&self.vds, vds);
        let (start_b, count_b, weights_b) = stencil(&self.vsb, vsb);
        let mut sum = [0.0; 7];
        for (b, weight_b) in weights_b.iter().enumerate().take(count_b) {
            for (d, weight_d) in weights_d.iter().enumerate().take(count_d) {
                let weight_bd = weight_b * weight_d;
                for (g, weight_g) in weights_g.iter().enumerate().take(count_g) {
                    let weight = weight_bd * weight_g;
                    let values = self.value(start_g + g, start_d + d, start_b + b);
                    for (total, value) in sum.iter_mut().zip(values) {
                        *total += weight * value;
                    }
                }
            }
        }
        Operating::from_array(sum)
    }

    /// The VGS at which the unit carries the current ID (a magnitude) at VDS
    /// and VSB. The search takes the highest grid step whose lower end
    /// carries no more than ID and bisects the interpolated current there, so
    /// leakage at the foot of the sweep cannot give a second answer.
    pub fn vgs_at(&self, id: f64, vds: f64, vsb: f64) -> Result<f64> {
        let names = self.names();
        positive("ID", id)?;
        let vds = self.within(names[1], &self.vds, vds)?;
        let vsb = self.within(names[2], &self.vsb, vsb)?;
        let current = |vgs: f64| self.interpolate(vgs, vds, vsb).id;

        let nodes: Vec<f64> = self.vgs.iter().map(|&vgs| current(vgs)).collect();
        let top = nodes.len() - 1;
        let below = nodes.iter().rposition(|&node| node <= id);
        let (mut low, mut high) = match below {
            Some(index) if index == top && nodes[top] == id => return Ok(self.vgs[top]),
            Some(index) if index < top => (self.vgs[index], self.vgs[index + 1]),
            _ => {
                return Err(SizingError::OffTable {
                    parameter: "ID".to_string(),
                    value: id,
                    low: nodes.iter().cloned().fold(f64::INFINITY, f64::min),
                    high: nodes[top],
                    origin: self.origin.clone(),
                })
            }
        };
        while high - low > VGS_RESOLUTION {
            let middle = 0.5 * (low + high);
            if current(middle) <= id {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

// ---------------------------------------------------------------- folders ---

fn tables_below(folder: &Path, found: &mut Vec<PathBuf>) -> Result<()> {
    let origin = folder.display().to_string();
    let entries =
        std::fs::read_dir(folder).map_err(|cause| format_error(&origin, 0, format!("cannot list: {cause}")))?;
    for entry in entries {
        let path = entry
            .map_err(|cause| format_error(&origin, 0, format!("cannot list: {cause}")))?
            .path();
        if path.is_dir() {
            tables_below(&path, found)?;
        } else if path.extension().is_some_and(|extension| extension == "tsv") {
            found.push(path);
        }
    }
    Ok(())
}

impl Tables {
    /// Every *.tsv below DIR, refusing a folder without one and a second
    /// table of the same corner, kind and length.
    pub fn read(dir: &Path) -> Result<Tables> {
        let mut paths = Vec::new();
        tables_below(dir, &mut paths)?;
        paths.sort();
        if paths.is_empty() {
            return Err(format_error(
                &dir.display().to_string(),
                0,
                "holds no *.tsv device table, run make tables".to_string(),
            ));
        }
        // Parse on every CPU this process may use, since a debug build
        // takes about 2 s for the tables of seven corners on one.
        let workers = std::thread::available_parallelism().map_or(1, |count| count.get());
        let chunk = paths.len().div_ceil(workers);
        let parsed: Vec<Result<DeviceTable>> = std::thread::scope(|scope| {
            let handles: Vec<_> = paths
                .chunks(chunk)
                .map(|part| scope.spawn(move || part.iter().map(|path| DeviceTable::read(path)).collect::<Vec<_>>()))
                .collect();
            handles
                .into_iter()
                .flat_map(|handle| handle.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic)))
                .collect()
        });

        let mut tables: Vec<DeviceTable> = Vec::new();
        for table in parsed {
            let table = table?;
            if let Some(earlier) = tables.iter().find(|earlier| {
                earlier.corner == table.corner && earlier.kind == table.kind && earlier.length_nm == table.length_nm
            }) {
                return Err(format_error(
                    &table.origin,
                    0,
                    format!("describes the same corner, model and length as {}", earlier.origin),
                ));
            }
            tables.push(table);
        }
        Ok(Tables { tables })
    }

    pub fn from_tables(tables: Vec<DeviceTable>) -> Tables {
        Tables { tables }
    }

    pub fn device(&self, corner: &str, kind: MosKind, length_nm: i64) -> Result<&DeviceTable> {
        self.tables
            .iter()
            .find(|table| table.corner == corner && table.kind == kind && table.length_nm == length_nm)
            .ok_or_else(|| SizingError::NoTable {
                corner: corner.to_string(),
                model: kind.model().to_string(),
                length_nm,
            })
    }
}

// ---------------------------------------------------------------- tests -----

#[cfg(test)]
mod tests {
    use super::*;

    const VGS: [f64; 6] = [0.0, 0.4, 0.6, 0.7, 1.0, 1.8];
    const VDS: [f64; 5] = [0.0, 0.25, 0.5, 1.0, 3.6];
    const VSB: [f64; 4] = [0.0, 0.2, 0.6, 1.5];

    fn header(kind: &str) -> String {
        format!(
            "# kind {kind}\n# model sg13_hv_{kind}\n# width_nm 10000\n# length_nm 2000\n\
             # corner tt\n# process tt\n# temp 27\nvgs\tvds\tvsb\tid\tgm\tgds\tgmb\tcgg\tcgd\tcdb\n"
        )
    }

    /// A table of KIND whose seven figures are FIGURES at every grid point.
    fn table_text(kind: &str, figures: impl Fn(f64, f64, f64) -> [f64; 7]) -> String {
        let mut text = header(kind);
        for vsb in VSB {
            for vds in VDS {
                for vgs in VGS {
                    let values: Vec<String> = figures(vgs, vds, vsb)
                        .iter()
                        .map(|value| format!("{value:e}"))
                        .collect();
                    text.push_str(&format!("{vgs}\t{vds}\t{vsb}\t{}\n", values.join("\t")));
                }
            }
        }
        text
    }

    fn linear(vgs: f64, vds: f64, vsb: f64) -> [f64; 7] {
        let mut values = [0.0; 7];
        for (index, value) in values.iter_mut().enumerate() {
            let scale = (index + 1) as f64;
            *value = scale * (1.0 + 2.0 * vgs - 0.5 * vds + 0.25 * vsb);
        }
        values
    }

    fn curved(vgs: f64, vds: f64, vsb: f64) -> [f64; 7] {
        let id = 1e-6 * (3.0 * vgs).exp() * (1.0 + vds.sqrt()) / (1.0 + vsb);
        [
            id,
            3.0 * id,
            0.1 * id,
            0.2 * id,
            1e-14 * (1.0 + vgs),
            1e-15 * (2.0 + vds),
            1e-15 / (1.0 + vsb),
        ]
    }

    /// ID of a square law from 0.3 V, a polynomial that the cubic meets exactly.
    fn square_law(vgs: f64, vds: f64, vsb: f64) -> [f64; 7] {
        let overdrive = (vgs - 0.3 - 0.1 * vsb).max(0.0);
        let id = 1e-4 * overdrive * overdrive * (1.0 + 0.05 * vds) + 1e-12;
        [id, 0.0, 0.0, 0.0, 1e-14, 1e-15, 1e-15]
    }

    fn parsed(text: &str) -> DeviceTable {
        DeviceTable::parse(text, "synthetic.tsv").unwrap()
    }

    fn refused(text: &str) -> String {
        match DeviceTable::parse(text, "synthetic.tsv") {
            Ok(_) => panic!("the table was accepted"),
            Err(error) => {
                assert!(matches!(error, SizingError::Table { .. }), "{error}");
                error.to_string()
            }
        }
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    // ------------------------------------------------------------ values ----

    #[test]
    fn header_fields_are_kept() {
        let table = parsed(&table_text("pmos", curved));
        assert_eq!(table.kind(), MosKind::HvPmos);
        assert_eq!(table.length_nm(), 2000);
        assert_eq!(table.corner(), "tt");
    }

    #[test]
    fn grid_points_give_their_own_values() {
        let table = parsed(&table_text("nmos", curved));
        for vsb in VSB {
            for vds in VDS {
                for vgs in VGS {
                    let point = table.at(vgs, vds, vsb).unwrap();
                    let want = curved(vgs, vds, vsb);
                    let got = [
                        point.id, point.gm, point.gds, point.gmb, point.cgg, point.cgd, point.cdb,
                    ];
                    for (value, expected) in got.iter().zip(want) {
                        assert!(
                            close(*value, expected, 1e-6),
                            "{value:e} against {expected:e} at {vgs} {vds} {vsb}"
                        );
                    }
                }
            }
        }
    }

    #[test]
    fn linear_function_is_met_between_grid_points() {
        let table = parsed(&table_text("nmos", linear));
        for (vgs, vds, vsb) in [(0.05, 0.1, 0.05), (0.65, 0.37, 0.4), (1.41, 2.9, 1.2), (1.8, 3.6, 1.5)] {
            let point = table.at(vgs, vds, vsb).unwrap();
            let want = linear(vgs, vds, vsb);
            let got = [
                point.id, point.gm, point.gds, point.gmb, point.cgg, point.cgd, point.cdb,
            ];
            for (value, expected) in got.iter().zip(want) {
                assert!(close(*value, expected, 1e-12), "{value:e} against {expected:e}");
            }
        }
    }

    #[test]
    fn cubic_in_every_axis_is_met() {
        let cubic = |vgs: f64, vds: f64, vsb: f64| {
            let value = 1.0 + vgs * vgs * vgs - 2.0 * vds * vds * vds + vsb * vsb * vsb + vgs * vds * vsb;
            [value; 7]
        };
        let table = parsed(&table_text("nmos", cubic));
        for (vgs, vds, vsb) in [(0.55, 0.3, 0.1), (1.3, 2.0, 1.0), (0.1, 3.3, 1.4)] {
            let point = table.at(vgs, vds, vsb).unwrap();
            assert!(close(point.id, cubic(vgs, vds, vsb)[0], 1e-12), "{point:?}");
        }
    }

    // ------------------------------------------------------------ edges -----

    #[test]
    fn every_edge_holds_and_a_point_just_outside_is_refused() {
        let table = parsed(&table_text("nmos", curved));
        let inside = [0.5, 0.5, 0.5];
        for (axis, (low, high)) in [(0.0, 1.8), (0.0, 3.6), (0.0, 1.5)].into_iter().enumerate() {
            for (edge, outside) in [(low, low - 1e-4), (high, high + 1e-4)] {
                let mut point = inside;
                point[axis] = edge;
                assert!(table.at(point[0], point[1], point[2]).is_ok(), "edge {point:?}");
                point[axis] = outside;
                let error = table.at(point[0], point[1], point[2]).unwrap_err();
                let name = ["VGS", "VDS", "VSB"][axis];
                assert!(
                    matches!(&error, SizingError::OffTable { parameter, .. } if parameter == name),
                    "{error}"
                );
            }
        }
    }

    #[test]
    fn pmos_names_its_magnitudes() {
        let table = parsed(&table_text("pmos", curved));
        let error = table.at(0.5, 3.7, 0.0).unwrap_err();
        assert!(
            matches!(&error, SizingError::OffTable { parameter, .. } if parameter == "VSD"),
            "{error}"
        );
        assert!(error.to_string().contains("synthetic.tsv"), "{error}");
    }

    #[test]
    fn not_a_number_is_refused() {
        let table = parsed(&table_text("nmos", curved));
        assert!(table.at(f64::NAN, 1.0, 0.0).is_err());
    }

    // ------------------------------------------------------------ current ---

    #[test]
    fn vgs_at_finds_the_square_law_voltage() {
        let table = parsed(&table_text("nmos", square_law));
        for (vgs, vds, vsb) in [(0.65, 1.0, 0.0), (0.9, 0.3, 0.6), (1.5, 2.2, 1.1)] {
            let id = square_law(vgs, vds, vsb)[0];
            let found = table.vgs_at(id, vds, vsb).unwrap();
            assert!((found - vgs).abs() < 1e-7, "{found} against {vgs}");
            assert!(close(table.at(found, vds, vsb).unwrap().id, id, 1e-6));
        }
    }

    #[test]
    fn vgs_at_refuses_a_current_beyond_the_sweep() {
        let table = parsed(&table_text("nmos", square_law));
        let top = square_law(1.8, 1.0, 0.0)[0];
        assert!(table.vgs_at(top, 1.0, 0.0).is_ok());
        for id in [top * 1.001, 1e-13] {
            let error = table.vgs_at(id, 1.0, 0.0).unwrap_err();
            assert!(
                matches!(&error, SizingError::OffTable { parameter, .. } if parameter == "ID"),
                "{error}"
            );
        }
        assert!(matches!(
            table.vgs_at(0.0, 1.0, 0.0),
            Err(SizingError::NotPositive { .. })
        ));
        assert!(matches!(
            table.vgs_at(1e-6, 3.7, 0.0),
            Err(SizingError::OffTable { .. })
        ));
    }

    // ------------------------------------------------------------ format ----

    #[test]
    fn garbled_number_is_refused_with_its_line() {
        let text = table_text("nmos", curved).replacen("\t1.5\t", "\t1.5.0\t", 1);
        let message = refused(&text);
        let line = text.lines().position(|line| line.contains("1.5.0")).unwrap() + 1;
        assert!(
            message.starts_with(&format!("synthetic.tsv:{line}: vsb '1.5.0'")),
            "{message}"
        );
    }

    #[test]
    fn short_and_long_rows_are_refused() {
        let text = table_text("nmos", curved);
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        lines[20] = lines[20].rsplit_once('\t').unwrap().0.to_string();
        assert!(refused(&lines.join("\n")).starts_with("synthetic.tsv:21: 9 numbers"));
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        lines[20].push_str("\t1e-15");
        assert!(refused(&lines.join("\n")).starts_with("synthetic.tsv:21: more than 10"));
    }

    #[test]
    fn missing_header_line_is_refused() {
        for key in KEYS {
            let text: String = table_text("nmos", curved)
                .lines()
                .filter(|line| !line.starts_with(&format!("# {key} ")))
                .map(|line| format!("{line}\n"))
                .collect();
            let message = refused(&text);
            assert!(
                message.contains(&format!("expected the header line '# {key} VALUE'")),
                "{message}"
            );
        }
    }

    #[test]
    fn wrong_header_values_are_refused() {
        let text = table_text("nmos", curved);
        for (from, to, said) in [
            ("# kind nmos", "# kind nfet", "neither nmos nor pmos"),
            ("# model sg13_hv_nmos", "# model sg13_hv_pmos", "is not the nmos model"),
            ("# width_nm 10000", "# width_nm 5000", "is not the unit width"),
            ("# length_nm 2000", "# length_nm 2u", "is not a length in nm"),
            ("# temp 27", "# temp hot", "is not a number"),
        ] {
            let message = refused(&text.replace(from, to));
            assert!(message.contains(said), "{message}");
        }
    }

    #[test]
    fn wrong_column_list_is_refused() {
        let text = table_text("nmos", curved).replace("\tcgd\tcdb", "\tcdb\tcgd");
        assert!(refused(&text).starts_with("synthetic.tsv:8: columns"));
        let text = table_text("nmos", curved).replace("\tcdb\n", "\n");
        assert!(refused(&text).contains("columns"));
    }

    #[test]
    fn empty_and_headless_texts_are_refused() {
        assert!(refused("").contains("ends before the header line '# kind'"));
        assert!(refused(&header("nmos")).contains("holds no rows"));
    }

    #[test]
    fn irregular_grids_are_refused() {
        let text = table_text("nmos", curved);
        let lines: Vec<&str> = text.lines().collect();
        let rows = 8..lines.len();

        // a missing row
        let mut short = lines.clone();
        short.remove(rows.start + 40);
        assert!(refused(&short.join("\n")).contains("off the regular grid"));

        // a missing last row
        let mut cut = lines.clone();
        cut.pop();
        assert!(refused(&cut.join("\n")).contains("ends after 119 of its 120 rows"));

        // two rows swapped
        let mut swapped = lines.clone();
        swapped.swap(rows.start + 7, rows.start + 8);
        assert!(refused(&swapped.join("\n")).contains("off the regular grid"));

        // VGS falling within a sweep
        let mut falling = lines.clone();
        let row = falling[rows.start + 1].replacen("0.4\t", "-0.4\t", 1);
        falling[rows.start + 1] = &row;
        assert!(refused(&falling.join("\n")).contains("does not rise"));

        // a VDS of a later block off the axis
        let mut moved = lines.clone();
        let row = moved[rows.start + 6 * 5 + 6].replacen("\t0.25\t", "\t0.3\t", 1);
        moved[rows.start + 6 * 5 + 6] = &row;
        let message = refused(&moved.join("\n"));
        assert!(
            message.starts_with(&format!("synthetic.tsv:{}:", 8 + 6 * 5 + 6 + 1)),
            "{message}"
        );
    }

    // ------------------------------------------------------------ folders ---

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("multa_tables_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn folder_tables_are_found_by_corner_kind_and_length() {
        let folder = scratch("found");
        for corner in ["tt", "ss_hot_low"] {
            std::fs::create_dir_all(folder.join(corner)).unwrap();
            for kind in ["nmos", "pmos"] {
                let text = table_text(kind, curved).replace("# corner tt", &format!("# corner {corner}"));
                std::fs::write(folder.join(corner).join(format!("{kind}_l2000.tsv")), text).unwrap();
            }
        }
        std::fs::write(folder.join("notes.txt"), "not a table").unwrap();
        let tables = Tables::read(&folder).unwrap();
        let table = tables.device("ss_hot_low", MosKind::HvPmos, 2000).unwrap();
        assert_eq!((table.corner(), table.kind()), ("ss_hot_low", MosKind::HvPmos));
        let error = tables.device("ff_cold_high", MosKind::HvNmos, 2000).unwrap_err();
        assert!(matches!(error, SizingError::NoTable { .. }), "{error}");
        assert!(matches!(
            tables.device("tt", MosKind::HvNmos, 1000),
            Err(SizingError::NoTable { .. })
        ));

        // a second table of tt, pmos, 2000 nm
        std::fs::write(folder.join("copy.tsv"), table_text("pmos", curved)).unwrap();
        let error = Tables::read(&folder).unwrap_err();
        assert!(error.to_string().contains("same corner, model and length"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn empty_or_missing_folder_is_refused() {
        let folder = scratch("empty");
        assert!(Tables::read(&folder)
            .unwrap_err()
            .to_string()
            .contains("holds no *.tsv"));
        assert!(Tables::read(&folder.join("absent")).is_err());
        std::fs::write(folder.join("broken.tsv"), "# kind nmos\n").unwrap();
        let error = Tables::read(&folder).unwrap_err();
        assert!(error.to_string().contains("broken.tsv"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn from_tables_serves_tests() {
        let tables = Tables::from_tables(vec![parsed(&table_text("nmos", curved))]);
        assert!(tables.device("tt", MosKind::HvNmos, 2000).is_ok());
    }
}
