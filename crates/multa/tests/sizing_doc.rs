// ----------------------------------------------------------------------------
// sizing_doc.rs    device tables of doc/sizing.rst against the block sizes
// ----------------------------------------------------------------------------

use std::fmt;
use std::path::Path;
use std::sync::OnceLock;

use multa::blocks::bias::BiasSizes;
use multa::blocks::ota::OtaSizes;
use multa::cells::sized;
use multa::netlist::Mos;

const DOCUMENT: &str = "doc/sizing.rst";
const OTA_TABLE: &str = "lists the devices of multa_ota.";
const BIAS_TABLE: &str = "lists the devices of multa_bias.";

const DEVICE: &str = "Device";
const TYPE: &str = "Type";
const SIZE: &str = "Unit W/L (um)";
const UNITS: &str = "Units";

const ROW_INDENT: usize = 3;
const CELL_INDENT: usize = 5;

fn document() -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(DOCUMENT);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

// ----------------------------------------------------------------------------
// Sizes of the code
// ----------------------------------------------------------------------------

/// One device row as the code draws it, sizes in nm.
struct Drawn {
    device: &'static str,
    kind: &'static str,
    w: i64,
    l: i64,
    units: Vec<usize>,
}

fn mos(device: &'static str, unit: &Mos, units: Vec<usize>) -> Drawn {
    Drawn {
        device,
        kind: unit.kind.model(),
        w: unit.w,
        l: unit.l,
        units,
    }
}

fn passive(device: &'static str, kind: &'static str, size: (i64, i64), units: usize) -> Drawn {
    Drawn {
        device,
        kind,
        w: size.0,
        l: size.1,
        units: vec![units],
    }
}

fn ota_devices(s: &OtaSizes) -> Vec<Drawn> {
    vec![
        mos("M1, M2", &s.pair, vec![s.pair_units; 2]),
        mos("M1E, M2E", &s.load, vec![s.load_units; 2]),
        mos("M3", &s.driver, vec![s.driver_units]),
        mos("MB, M0, M4", &s.sink, vec![s.bias_units, s.tail_units, s.sink_units]),
        passive("Cc", "cap_cmim", s.miller, s.miller_units),
        passive("Rz", "rppd", s.nulling, s.nulling_units),
    ]
}

fn bias_devices(s: &BiasSizes) -> Vec<Drawn> {
    vec![
        mos("MN1, MN2", &s.core, vec![s.core_units, s.core_units * s.ratio]),
        passive("RS", "rppd", s.source, s.source_units),
        // the diode and every copy share one unit count
        mos("MP1, MP2, MP copies", &s.mirror, vec![s.mirror_units]),
        mos("MND, MNIBN1, MNIBN2", &s.sink, vec![s.sink_units; 3]),
        mos("MSP1 to MSP6", &s.charge, vec![s.charge_stack]),
        // bias.rs draws the kick as a Stack of one unit
        mos("MS1", &s.kick, vec![1]),
        mos("MS2", &s.core, vec![s.sense_units]),
    ]
}

// ----------------------------------------------------------------------------
// Tables of the document
// ----------------------------------------------------------------------------

/// Unit counts of a row: one count for every device, or one count per device.
#[derive(Debug, PartialEq)]
enum Units {
    Each(usize),
    List(Vec<usize>),
}

impl fmt::Display for Units {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Units::Each(count) => write!(f, "{count} each"),
            Units::List(counts) => write!(f, "{counts:?}"),
        }
    }
}

/// One device row as the document gives it, sizes in nm.
struct Listed {
    device: String,
    kind: String,
    w: i64,
    l: i64,
    units: Units,
}

/// Cells of the list-table that follows the paragraph holding `intro`, header first.
fn list_table(text: &str, intro: &str) -> Result<Vec<Vec<String>>, String> {
    let lines: Vec<&str> = text.lines().collect();
    let starts: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].contains(intro)).collect();
    let mut i = match starts[..] {
        [start] => start,
        [] => return Err(format!("no paragraph says '{intro}'")),
        _ => return Err(format!("'{intro}' stands {} times", starts.len())),
    };

    while i < lines.len() && !lines[i].trim().is_empty() {
        i += 1;
    }
    while i < lines.len() && lines[i].trim().is_empty() {
        i += 1;
    }
    if i == lines.len() || lines[i].trim() != ".. list-table::" {
        return Err(format!("no list-table follows the paragraph that says '{intro}'"));
    }

    let mut rows: Vec<Vec<String>> = Vec::new();
    for (number, line) in lines.iter().enumerate().skip(i + 1) {
        let content = line.trim();
        let indent = line.len() - line.trim_start().len();
        if content.is_empty() {
            continue;
        }
        if indent < ROW_INDENT {
            break;
        }
        let marker = |prefix: &str| content == prefix || content.starts_with(&format!("{prefix} "));
        if rows.is_empty() && indent == ROW_INDENT && content.starts_with(':') {
            continue;
        }
        if indent == ROW_INDENT && marker("* -") {
            rows.push(vec![content[3..].trim().to_string()]);
            continue;
        }
        match rows.last_mut() {
            Some(row) if indent == CELL_INDENT && marker("-") => {
                row.push(content[1..].trim().to_string());
                continue;
            }
            Some(row) if indent > CELL_INDENT => {
                let cell = row.last_mut().unwrap();
                cell.push(' ');
                cell.push_str(content);
                continue;
            }
            _ => {}
        }
        return Err(format!(
            "line {} of the table after '{intro}' is not read: '{line}'",
            number + 1
        ));
    }

    let Some(header) = rows.first() else {
        return Err(format!("the table after '{intro}' has no rows"));
    };
    for row in &rows[1..] {
        if row.len() != header.len() {
            return Err(format!(
                "row {} of the table after '{intro}' has {} cells, its header {}",
                row[0],
                row.len(),
                header.len()
            ));
        }
    }
    Ok(rows)
}

/// A length in um with at most three decimals, in nm.
fn nanometres(text: &str) -> Result<i64, String> {
    let (whole, fraction) = text.split_once('.').unwrap_or((text, ""));
    let digits = |part: &str| part.bytes().all(|byte| byte.is_ascii_digit());
    if whole.is_empty() || !digits(whole) || !digits(fraction) || fraction.len() > 3 {
        return Err(format!("length '{text}' is not read"));
    }
    let whole: i64 = whole.parse().map_err(|_| format!("length '{text}' is not read"))?;
    let fraction: i64 = format!("{fraction:0<3}").parse().unwrap();
    Ok(whole * 1000 + fraction)
}

/// "10/2" for a MOS unit, "10 by 10" for a passive unit.
fn unit_size(cell: &str) -> Result<(i64, i64), String> {
    let (w, l) = cell
        .split_once('/')
        .or_else(|| cell.split_once(" by "))
        .ok_or_else(|| format!("unit size '{cell}' is not read"))?;
    Ok((nanometres(w)?, nanometres(l)?))
}

/// "4 each", "3 in series", "5, 8, 28", "10 and 40" or one count.
fn unit_counts(cell: &str) -> Result<Units, String> {
    let count = |text: &str| {
        if text.is_empty() || !text.bytes().all(|byte| byte.is_ascii_digit()) {
            return Err(format!("unit count '{cell}' is not read"));
        }
        text.parse::<usize>()
            .map_err(|_| format!("unit count '{cell}' is not read"))
    };
    if let Some(each) = cell.strip_suffix(" each") {
        return Ok(Units::Each(count(each)?));
    }
    if let Some(series) = cell.strip_suffix(" in series") {
        return Ok(Units::List(vec![count(series)?]));
    }
    cell.split(", ")
        .flat_map(|part| part.split(" and "))
        .map(count)
        .collect::<Result<Vec<_>, _>>()
        .map(Units::List)
}

fn device_rows(text: &str, intro: &str) -> Result<Vec<Listed>, Vec<String>> {
    let rows = list_table(text, intro).map_err(|problem| vec![problem])?;
    let column = |name: &str| {
        rows[0]
            .iter()
            .position(|cell| cell == name)
            .ok_or_else(|| vec![format!("the table after '{intro}' has no column '{name}'")])
    };
    let (device, kind, size, units) = (column(DEVICE)?, column(TYPE)?, column(SIZE)?, column(UNITS)?);

    let mut listed = Vec::new();
    let mut problems = Vec::new();
    for row in &rows[1..] {
        let read = unit_size(&row[size]).and_then(|size| Ok((size, unit_counts(&row[units])?)));
        match read {
            Ok(((w, l), units)) => listed.push(Listed {
                device: row[device].clone(),
                kind: row[kind].clone(),
                w,
                l,
                units,
            }),
            Err(problem) => problems.push(format!("{}: {problem}", row[device])),
        }
    }
    if problems.is_empty() {
        Ok(listed)
    } else {
        Err(problems)
    }
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

fn um(nm: i64) -> String {
    format!("{}", nm as f64 / 1000.0)
}

fn compare(block: &str, listed: &[Listed], drawn: &[Drawn]) -> Vec<String> {
    let mut problems = Vec::new();
    for row in listed {
        let rows = listed.iter().filter(|other| other.device == row.device).count();
        if rows > 1 {
            problems.push(format!("{block}: {} has {rows} rows", row.device));
        }
        if !drawn.iter().any(|device| device.device == row.device) {
            problems.push(format!(
                "{block}: {} of the table is no device row of the code",
                row.device
            ));
        }
    }

    for device in drawn {
        let Some(row) = listed.iter().find(|row| row.device == device.device) else {
            problems.push(format!(
                "{block}: {} of the code has no row in the table",
                device.device
            ));
            continue;
        };
        if row.kind != device.kind {
            problems.push(format!(
                "{block}: {} is {} in the table, {} in the code",
                device.device, row.kind, device.kind
            ));
        }
        if (row.w, row.l) != (device.w, device.l) {
            problems.push(format!(
                "{block}: {} has units of {}/{} um in the table, {}/{} um in the code",
                device.device,
                um(row.w),
                um(row.l),
                um(device.w),
                um(device.l)
            ));
        }
        let agree = match &row.units {
            Units::Each(count) => device.units.iter().all(|units| units == count),
            Units::List(counts) => counts == &device.units,
        };
        if !agree {
            problems.push(format!(
                "{block}: {} has {} units in the table, {:?} in the code",
                device.device, row.units, device.units
            ));
        }
    }
    problems
}

/// The sizes that the blocks are built with, those the sizing returns for
/// signoff/afe.limits.toml with the tables of build/tables, so `make tables`
/// runs before this test.
fn built() -> &'static (OtaSizes, BiasSizes) {
    static SIZES: OnceLock<(OtaSizes, BiasSizes)> = OnceLock::new();
    SIZES.get_or_init(|| {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let (_, sizes) = sized(&root.join("signoff/afe.limits.toml"), &root.join("build/tables"))
            .unwrap_or_else(|error| panic!("the sizing of signoff/afe.limits.toml failed: {error}"));
        (sizes.ota, sizes.bias)
    })
}

/// Every disagreement between the two device tables of `text` and the code.
fn check(text: &str) -> Vec<String> {
    let (ota, bias) = built();
    let mut problems = Vec::new();
    for (block, intro, drawn) in [
        ("multa_ota", OTA_TABLE, ota_devices(ota)),
        ("multa_bias", BIAS_TABLE, bias_devices(bias)),
    ] {
        match device_rows(text, intro) {
            Ok(listed) => problems.extend(compare(block, &listed, &drawn)),
            Err(found) => problems.extend(found.into_iter().map(|problem| format!("{block}: {problem}"))),
        }
    }
    problems
}

// ----------------------------------------------------------------------------
// Document
// ----------------------------------------------------------------------------

#[test]
fn device_tables_agree_with_the_block_sizes() {
    let problems = check(&document());
    assert!(
        problems.is_empty(),
        "{DOCUMENT} disagrees with the code:\n{}",
        problems.join("\n")
    );
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

/// The document with `from`, which must stand in it exactly once, replaced by `to`.
fn edited(from: &str, to: &str) -> String {
    let text = document();
    assert_eq!(
        text.matches(from).count(),
        1,
        "'{from}' does not stand once in {DOCUMENT}"
    );
    text.replacen(from, to, 1)
}

fn assert_fails(text: &str, says: &str) {
    let problems = check(text);
    assert!(
        problems.iter().any(|problem| problem.contains(says)),
        "no problem says '{says}':\n{}",
        problems.join("\n")
    );
}

const CC_ROW: &str = "     - 10 by 10\n     - 10\n";
const MS2_ROW: &str = "   * - MS2\n     - copy of the core current, pulls X low once the core runs\n     - sg13_hv_nmos\n     - 10/1\n     - 1\n";

#[test]
fn cc_of_eleven_units_fails() {
    let text = edited(CC_ROW, "     - 10 by 10\n     - 11\n");
    assert_fails(&text, "Cc has [11] units in the table, [10] in the code");
}

#[test]
fn unit_one_nanometre_wide_fails() {
    let text = edited("     - 0.3/10\n", "     - 0.301/10\n");
    assert_fails(
        &text,
        "MSP1 to MSP6 has units of 0.301/10 um in the table, 0.3/10 um in the code",
    );
}

#[test]
fn counts_in_another_order_fail() {
    let text = edited("     - 5, 8, 28\n", "     - 8, 5, 28\n");
    assert_fails(
        &text,
        "MB, M0, M4 has [8, 5, 28] units in the table, [5, 8, 28] in the code",
    );
}

#[test]
fn one_count_for_a_pair_fails() {
    let text = edited("     - 10 and 40\n", "     - 10\n");
    assert_fails(&text, "MN1, MN2 has [10] units in the table, [10, 40] in the code");
}

#[test]
fn wrong_type_fails() {
    let text = edited(
        "   * - M3\n     - second stage\n     - sg13_hv_pmos\n",
        "   * - M3\n     - second stage\n     - sg13_hv_nmos\n",
    );
    assert_fails(&text, "M3 is sg13_hv_nmos in the table, sg13_hv_pmos in the code");
}

#[test]
fn garbled_unit_count_fails() {
    let text = edited(
        "     - 1 by 15.5\n     - 1\n",
        "     - 1 by 15.5\n     - one in series\n",
    );
    assert_fails(&text, "Rz: unit count 'one in series' is not read");
}

#[test]
fn garbled_unit_size_fails() {
    let text = edited(CC_ROW, "     - 10 x 10\n     - 10\n");
    assert_fails(&text, "Cc: unit size '10 x 10' is not read");
}

#[test]
fn missing_row_fails() {
    let text = edited(MS2_ROW, "");
    assert_fails(&text, "MS2 of the code has no row in the table");
}

#[test]
fn row_of_no_device_fails() {
    let text = edited(
        MS2_ROW,
        &format!("{MS2_ROW}   * - MS3\n     - spare\n     - sg13_hv_nmos\n     - 10/1\n     - 1\n"),
    );
    assert_fails(&text, "MS3 of the table is no device row of the code");
}

#[test]
fn row_twice_fails() {
    let text = edited(MS2_ROW, &format!("{MS2_ROW}{MS2_ROW}"));
    assert_fails(&text, "MS2 has 2 rows");
}

#[test]
fn row_short_of_a_cell_fails() {
    let text = edited("     - nulling resistor in series with Cc\n", "");
    assert_fails(
        &text,
        "row Rz of the table after 'lists the devices of multa_ota.' has 5 cells, its header 6",
    );
}

#[test]
fn unread_line_fails() {
    let text = edited(CC_ROW, "     - 10 by 10\n    10\n");
    assert_fails(&text, "is not read: '    10'");
}

#[test]
fn missing_column_fails() {
    let text = edited("     - Units\n   * - MN1, MN2\n", "     - Count\n   * - MN1, MN2\n");
    assert_fails(
        &text,
        "multa_bias: the table after 'lists the devices of multa_bias.' has no column 'Units'",
    );
}

#[test]
fn missing_table_fails() {
    let text = edited(
        "The table below lists the devices of multa_bias.",
        "The devices of multa_bias follow.",
    );
    assert_fails(
        &text,
        "multa_bias: no paragraph says 'lists the devices of multa_bias.'",
    );
}

#[test]
fn paragraph_without_its_table_fails() {
    let text = edited(
        "The table below lists the devices of multa_bias.\n\n.. list-table::",
        "The table below lists the devices of multa_bias.\n\nThe rows follow.\n\n.. list-table::",
    );
    assert_fails(
        &text,
        "no list-table follows the paragraph that says 'lists the devices of multa_bias.'",
    );
}
