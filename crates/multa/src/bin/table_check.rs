// ----------------------------------------------------------------------------
// table_check.rs    device tables against direct operating points
// ----------------------------------------------------------------------------

use std::path::Path;
use std::process::ExitCode;

use multa::sizing::tables::{Operating, Tables};
use multa::tech::MosKind;

const USAGE: &str =
    "usage: table_check TABLES_DIR POINTS_FILE [--limit PERCENT]\n       table_check --place TABLES_DIR REQUESTS_FILE";

/// Columns of a points file, one operating point of ngspice a row.
const COLUMNS: [&str; 14] = [
    "name",
    "corner",
    "kind",
    "length_nm",
    "vgs",
    "vds",
    "vsb",
    "id",
    "gm",
    "gds",
    "gmb",
    "cgg",
    "cgd",
    "cdb",
];

/// Columns of a requests file, one unit current a row, which --place turns
/// into the lines of a points file up to the figures.
const REQUEST_COLUMNS: [&str; 7] = ["name", "corner", "kind", "length_nm", "id", "vds", "vsb"];

const FIGURES: [&str; 7] = ["id", "gm", "gds", "gmb", "cgg", "cgd", "cdb"];

/// Largest deviation of an interpolated figure from ngspice, in percent.
const DEFAULT_LIMIT: f64 = 1.0;

// ---------------------------------------------------------------- points ----

/// One operating point of a unit as ngspice gave it.
#[derive(Clone, Debug, PartialEq)]
struct Point {
    name: String,
    corner: String,
    kind: MosKind,
    length_nm: i64,
    bias: [f64; 3],
    direct: [f64; 7],
}

fn figures(operating: &Operating) -> [f64; 7] {
    [
        operating.id,
        operating.gm,
        operating.gds,
        operating.gmb,
        operating.cgg,
        operating.cgd,
        operating.cdb,
    ]
}

/// A unit current at a bias, to be turned into the VGS that carries it.
#[derive(Clone, Debug, PartialEq)]
struct Request {
    name: String,
    corner: String,
    kind: MosKind,
    length_nm: i64,
    id: f64,
    vds: f64,
    vsb: f64,
}

/// Lines of TEXT that are not blank, after the column line, which must be COLUMNS.
fn rows<'a>(text: &'a str, origin: &str, columns: &[&str]) -> Result<Vec<(usize, Vec<&'a str>)>, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((line, header)) = lines.next() else {
        return Err(format!("{origin}: holds no column line"));
    };
    let found: Vec<&str> = header.split_whitespace().collect();
    if found != columns {
        return Err(format!(
            "{origin}:{line}: columns '{}', expected '{}'",
            found.join(" "),
            columns.join(" ")
        ));
    }
    let mut rows = Vec::new();
    for (line, content) in lines {
        let fields: Vec<&str> = content.split_whitespace().collect();
        if fields.len() != columns.len() {
            return Err(format!(
                "{origin}:{line}: {} fields, expected {}",
                fields.len(),
                columns.len()
            ));
        }
        rows.push((line, fields));
    }
    if rows.is_empty() {
        return Err(format!("{origin}: holds no points"));
    }
    Ok(rows)
}

/// Kind and length of the fields name, corner, kind, length_nm.
fn unit(origin: &str, line: usize, fields: &[&str]) -> Result<(MosKind, i64), String> {
    let kind = match fields[2] {
        "nmos" => MosKind::HvNmos,
        "pmos" => MosKind::HvPmos,
        other => return Err(format!("{origin}:{line}: kind '{other}' is neither nmos nor pmos")),
    };
    let length_nm = fields[3]
        .parse::<i64>()
        .map_err(|_| format!("{origin}:{line}: length_nm '{}' is not a length in nm", fields[3]))?;
    Ok((kind, length_nm))
}

/// Field INDEX of FIELDS as a finite number, named by COLUMNS in errors.
fn number(origin: &str, line: usize, fields: &[&str], columns: &[&str], index: usize) -> Result<f64, String> {
    match fields[index].parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!(
            "{origin}:{line}: {} '{}' is not a number",
            columns[index], fields[index]
        )),
    }
}

fn parse_requests(text: &str, origin: &str) -> Result<Vec<Request>, String> {
    rows(text, origin, &REQUEST_COLUMNS)?
        .into_iter()
        .map(|(line, fields)| {
            let (kind, length_nm) = unit(origin, line, &fields)?;
            let value = |index| number(origin, line, &fields, &REQUEST_COLUMNS, index);
            Ok(Request {
                name: fields[0].to_string(),
                corner: fields[1].to_string(),
                kind,
                length_nm,
                id: value(4)?,
                vds: value(5)?,
                vsb: value(6)?,
            })
        })
        .collect()
}

/// Lines "name corner kind length_nm vgs vds vsb", each with the VGS that
/// carries its request's current.
fn place(requests: &[Request], tables: &Tables) -> Result<String, String> {
    let mut text = String::new();
    for request in requests {
        let vgs = tables
            .device(&request.corner, request.kind, request.length_nm)
            .and_then(|table| table.vgs_at(request.id, request.vds, request.vsb))
            .map_err(|error| format!("{}: {error}", request.name))?;
        let kind = if request.kind == MosKind::HvNmos {
            "nmos"
        } else {
            "pmos"
        };
        text.push_str(&format!(
            "{} {} {kind} {} {vgs:.6} {} {}\n",
            request.name, request.corner, request.length_nm, request.vds, request.vsb
        ));
    }
    Ok(text)
}

/// The points of TEXT after the line of COLUMNS, with ORIGIN named in errors.
fn parse_points(text: &str, origin: &str) -> Result<Vec<Point>, String> {
    let mut points = Vec::new();
    for (line, fields) in rows(text, origin, &COLUMNS)? {
        let (kind, length_nm) = unit(origin, line, &fields)?;
        let mut numbers = [0.0; 10];
        for (index, value) in numbers.iter_mut().enumerate() {
            *value = number(origin, line, &fields, &COLUMNS, 4 + index)?;
        }
        let mut direct = [0.0; 7];
        direct.copy_from_slice(&numbers[3..]);
        if let Some(index) = direct.iter().position(|value| *value <= 0.0) {
            return Err(format!(
                "{origin}:{line}: {} = {:e} from ngspice is not positive, so no relative error exists",
                FIGURES[index], direct[index]
            ));
        }
        points.push(Point {
            name: fields[0].to_string(),
            corner: fields[1].to_string(),
            kind,
            length_nm,
            bias: [numbers[0], numbers[1], numbers[2]],
            direct,
        });
    }
    Ok(points)
}

// ---------------------------------------------------------------- check -----

/// Relative deviation in percent of every figure of every point, in the
/// order of the points. A missing table or a bias off the grid is an error.
fn deviations(points: &[Point], tables: &Tables) -> Result<Vec<[f64; 7]>, String> {
    points
        .iter()
        .map(|point| {
            let table = tables
                .device(&point.corner, point.kind, point.length_nm)
                .map_err(|error| format!("{}: {error}", point.name))?;
            let [vgs, vds, vsb] = point.bias;
            let interpolated = table
                .at(vgs, vds, vsb)
                .map_err(|error| format!("{}: {error}", point.name))?;
            let mut percent = [0.0; 7];
            for ((deviation, value), direct) in percent.iter_mut().zip(figures(&interpolated)).zip(point.direct) {
                *deviation = 100.0 * (value - direct) / direct;
            }
            Ok(percent)
        })
        .collect()
}

/// Index of the point and the deviation of largest size for each figure.
fn worst(deviations: &[[f64; 7]]) -> [(usize, f64); 7] {
    let mut worst = [(0, 0.0_f64); 7];
    for (index, percent) in deviations.iter().enumerate() {
        for (figure, deviation) in percent.iter().enumerate() {
            if deviation.abs() > worst[figure].1.abs() {
                worst[figure] = (index, *deviation);
            }
        }
    }
    worst
}

fn report(points: &[Point], deviations: &[[f64; 7]], limit: f64) -> (String, bool) {
    let mut text = format!(
        "{:<12} {:<12} {:<5} {:>6} {:>7} {:>7} {:>7}",
        "point", "corner", "kind", "L_nm", "vgs", "vds", "vsb"
    );
    for figure in FIGURES {
        text.push_str(&format!(" {figure:>7}"));
    }
    text.push_str("   deviation in %\n");
    let mut met = true;
    for (point, percent) in points.iter().zip(deviations) {
        let kind = if point.kind == MosKind::HvNmos { "nmos" } else { "pmos" };
        text.push_str(&format!(
            "{:<12} {:<12} {:<5} {:>6} {:>7.4} {:>7.4} {:>7.4}",
            point.name, point.corner, kind, point.length_nm, point.bias[0], point.bias[1], point.bias[2]
        ));
        for deviation in percent {
            text.push_str(&format!(" {deviation:>+7.3}"));
        }
        let over = percent.iter().any(|deviation| deviation.abs() > limit);
        met &= !over;
        text.push_str(if over { "   over\n" } else { "\n" });
    }
    text.push_str(&format!("{:<62}", "worst"));
    for (_, deviation) in worst(deviations) {
        text.push_str(&format!(" {deviation:>+7.3}"));
    }
    text.push('\n');
    (text, met)
}

// ---------------------------------------------------------------- main ------

fn run(arguments: &[String]) -> Result<bool, String> {
    if let [flag, dir, file] = arguments {
        if flag == "--place" {
            let text = std::fs::read_to_string(file).map_err(|cause| format!("{file}: cannot read: {cause}"))?;
            let requests = parse_requests(&text, file)?;
            let tables = Tables::read(Path::new(dir)).map_err(|error| error.to_string())?;
            print!("{}", place(&requests, &tables)?);
            return Ok(true);
        }
    }
    let (dir, file, limit) = match arguments {
        [dir, file] => (dir, file, DEFAULT_LIMIT),
        [dir, file, flag, value] if flag == "--limit" => match value.parse::<f64>() {
            Ok(limit) if limit.is_finite() && limit > 0.0 => (dir, file, limit),
            _ => return Err(format!("--limit '{value}' is not a percentage above 0")),
        },
        _ => return Err(USAGE.to_string()),
    };
    let text = std::fs::read_to_string(file).map_err(|cause| format!("{file}: cannot read: {cause}"))?;
    let points = parse_points(&text, file)?;
    let tables = Tables::read(Path::new(dir)).map_err(|error| error.to_string())?;
    let deviations = deviations(&points, &tables)?;
    let (text, met) = report(&points, &deviations, limit);
    print!("{text}");
    if met {
        println!(
            "ok    {} points, every figure within {limit} % of ngspice",
            points.len()
        );
    } else {
        println!("FAIL: a figure lies more than {limit} % from ngspice");
    }
    Ok(met)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(message) => {
            eprintln!("FAIL: {message}");
            ExitCode::FAILURE
        }
    }
}

// ---------------------------------------------------------------- tests -----

#[cfg(test)]
mod tests {
    use super::*;
    use multa::sizing::tables::DeviceTable;

    const HEADER: &str = "name corner kind length_nm vgs vds vsb id gm gds gmb cgg cgd cdb\n";

    /// An NMOS table of tt, 2000 nm, whose figures are all linear in the bias.
    fn tables() -> Tables {
        let mut text = String::from(
            "# kind nmos\n# model sg13_hv_nmos\n# width_nm 10000\n# length_nm 2000\n\
             # corner tt\n# process tt\n# temp 27\nvgs vds vsb id gm gds gmb cgg cgd cdb\n",
        );
        for vsb in [0.0, 1.0] {
            for vds in [0.0, 2.0] {
                for vgs in [0.0, 2.0] {
                    let values: Vec<String> = linear([vgs, vds, vsb])
                        .iter()
                        .map(|value| format!("{value:e}"))
                        .collect();
                    text.push_str(&format!("{vgs} {vds} {vsb} {}\n", values.join(" ")));
                }
            }
        }
        Tables::from_tables(vec![DeviceTable::parse(&text, "linear.tsv").unwrap()])
    }

    fn linear(bias: [f64; 3]) -> [f64; 7] {
        let base = 1.0 + bias[0] + 0.5 * bias[1] + 0.25 * bias[2];
        [
            1e-5 * base,
            1e-4 * base,
            1e-7 * base,
            2e-5 * base,
            1e-14 * base,
            1e-15 * base,
            2e-15 * base,
        ]
    }

    /// A points line at BIAS whose figure INDEX is off by SCALE.
    fn line(name: &str, bias: [f64; 3], index: usize, scale: f64) -> String {
        let mut direct = linear(bias);
        direct[index] *= scale;
        let values: Vec<String> = direct.iter().map(|value| format!("{value:e}")).collect();
        format!(
            "{name} tt nmos 2000 {} {} {} {}\n",
            bias[0],
            bias[1],
            bias[2],
            values.join(" ")
        )
    }

    fn checked(text: &str) -> Result<(String, bool), String> {
        let points = parse_points(text, "points.txt")?;
        let deviations = deviations(&points, &tables())?;
        Ok(report(&points, &deviations, DEFAULT_LIMIT))
    }

    #[test]
    fn just_past_the_limit_fails_and_just_within_passes_for_every_figure() {
        for index in 0..7 {
            // interpolated / direct = 1 / scale, so scale 1 / 1.0101 reads +1.01 %
            let text = format!("{HEADER}{}", line("pair", [1.1, 1.5, 0.8], index, 1.0 / 1.0101));
            let (report, met) = checked(&text).unwrap();
            assert!(!met, "{report}");
            assert!(report.contains("over"), "{report}");
            let text = format!("{HEADER}{}", line("pair", [1.1, 1.5, 0.8], index, 1.0 / 1.0099));
            let (report, met) = checked(&text).unwrap();
            assert!(met, "{report}");
        }
    }

    #[test]
    fn below_the_direct_value_counts_alike() {
        let text = format!("{HEADER}{}", line("pair", [1.1, 1.5, 0.8], 2, 1.0 / 0.9899));
        assert!(!checked(&text).unwrap().1);
        let text = format!("{HEADER}{}", line("pair", [1.1, 1.5, 0.8], 2, 1.0 / 0.9901));
        assert!(checked(&text).unwrap().1);
    }

    #[test]
    fn worst_is_the_largest_in_either_order() {
        let small = line("small", [1.0, 1.0, 0.5], 1, 1.0 / 1.002);
        let large = line("large", [1.2, 0.5, 0.2], 1, 1.0 / 0.994);
        for text in [format!("{HEADER}{small}{large}"), format!("{HEADER}{large}{small}")] {
            let points = parse_points(&text, "points.txt").unwrap();
            let deviations = deviations(&points, &tables()).unwrap();
            let (index, deviation) = worst(&deviations)[1];
            assert_eq!(points[index].name, "large");
            assert!((deviation + 0.6).abs() < 1e-6, "{deviation}");
        }
    }

    #[test]
    fn missing_table_fails() {
        let text = format!(
            "{HEADER}{}",
            line("m3", [1.1, 1.5, 0.0], 0, 1.0).replace(" tt nmos", " ss_hot_low nmos")
        );
        let error = checked(&text).unwrap_err();
        assert!(error.starts_with("m3: no device table of sg13_hv_nmos"), "{error}");
        let text = format!(
            "{HEADER}{}",
            line("m3", [1.1, 1.5, 0.0], 0, 1.0).replace(" 2000 ", " 1000 ")
        );
        assert!(checked(&text).is_err());
    }

    #[test]
    fn bias_off_the_grid_fails() {
        let text = format!("{HEADER}{}", line("pair", [2.5, 1.5, 0.8], 0, 1.0));
        let error = checked(&text).unwrap_err();
        assert!(error.contains("VGS = 2.5e0"), "{error}");
    }

    #[test]
    fn garbled_or_missing_input_fails() {
        let good = line("pair", [1.1, 1.5, 0.8], 0, 1.0);
        for (text, said) in [
            (String::new(), "holds no column line"),
            (HEADER.to_string(), "holds no points"),
            (good.clone(), "columns"),
            (
                format!("{HEADER}{}", good.replace("1.5", "1,5")),
                "vds '1,5' is not a number",
            ),
            (format!("{HEADER}{}", good.replace(" 0.8 ", " ")), "13 fields"),
            (
                format!("{HEADER}{}", good.replace("nmos", "nfet")),
                "neither nmos nor pmos",
            ),
            (format!("{HEADER}{}", good.replace(" 2000 ", " 2u ")), "not a length"),
        ] {
            let error = checked(&text).unwrap_err();
            assert!(error.contains(said), "{error}");
        }
    }

    #[test]
    fn figure_that_is_not_positive_fails() {
        let text = format!("{HEADER}{}", line("pair", [1.1, 1.5, 0.8], 5, -1.0));
        assert!(checked(&text).unwrap_err().contains("cgd"));
    }

    #[test]
    fn place_finds_the_vgs_of_each_current() {
        let text = "name corner kind length_nm id vds vsb\npair tt nmos 2000 2.5e-5 1.0 0.4\n";
        let requests = parse_requests(text, "requests.txt").unwrap();
        let placed = place(&requests, &tables()).unwrap();
        // 1e-5 (1 + vgs + 0.5 vds + 0.25 vsb) = 2.5e-5 at vgs = 0.9
        assert_eq!(placed, "pair tt nmos 2000 0.900000 1 0.4\n");
    }

    #[test]
    fn place_refuses_a_missing_table_and_garbled_requests() {
        let text = "name corner kind length_nm id vds vsb\ncore fs nmos 1000 1e-6 0.6 0\n";
        let error = place(&parse_requests(text, "requests.txt").unwrap(), &tables()).unwrap_err();
        assert!(error.starts_with("core: no device table"), "{error}");
        let text = "name corner kind length_nm id vds vsb\npair tt nmos 2000 lots 1.0 0.4\n";
        assert!(parse_requests(text, "requests.txt")
            .unwrap_err()
            .contains("id 'lots' is not a number"));
        let text = "name corner kind length_nm id vds\npair tt nmos 2000 1e-6 1.0\n";
        assert!(parse_requests(text, "requests.txt").unwrap_err().contains("columns"));
        let text = "name corner kind length_nm id vds vsb\npair tt nmos 2000 1.0 1.0 0.4\n";
        let error = place(&parse_requests(text, "requests.txt").unwrap(), &tables()).unwrap_err();
        assert!(error.contains("ID = 1e0 lies outside"), "{error}");
    }

    #[test]
    fn arguments_are_checked() {
        assert!(run(&["build/tables".to_string()]).is_err());
        let arguments: Vec<String> = ["a", "b", "--limit", "zero"]
            .iter()
            .map(|word| word.to_string())
            .collect();
        assert!(run(&arguments).unwrap_err().contains("--limit"));
        let arguments: Vec<String> = ["a", "/nonexistent/points.txt"]
            .iter()
            .map(|word| word.to_string())
            .collect();
        assert!(run(&arguments).unwrap_err().contains("cannot read"));
    }
}
