// ----------------------------------------------------------------------------
// sg13g2.rs    sizing report of the SG13G2 OTA and reference
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::netlist::Mos;
use crate::sizing::design::Predicted;
use crate::sizing::fit::{fit_file, Bias, Level1Fit};
use crate::sizing::sizes::{BiasSizes, OtaSizes};
use crate::sizing::spec::Limits;
use crate::tech::{passive, MosKind};

pub const REFERENCE_CURRENT: f64 = 10e-6;
/// Folder of the kit sweeps that the Level 1 fit reads, under the project root.
pub const FIT_SWEEPS: &str = "benches/fit";
const FIT_BIAS: Bias = Bias { vgs: 1.0, vds: 1.65 };
/// Typical subthreshold slope factor of the hv NMOS, for the bias estimate only.
const SLOPE: f64 = 1.4;

// ---------------------------------------------------------------- passives --

/// cap_cmim at tt, from the area and side capacitance of its model card.
pub fn mim(w: i64, l: i64) -> f64 {
    let (w, l) = (w as f64 * 1e-9, l as f64 * 1e-9);
    passive::CMIM_AREA_CAPACITANCE * w * l + 2.0 * passive::CMIM_SIDE_CAPACITANCE * (w + l)
}

/// rppd at tt, with the widths that the subcircuit and the model add and the
/// head resistance at each end.
pub fn rppd(w: i64, l: i64) -> f64 {
    let (w, l) = (w as f64 * 1e-9, l as f64 * 1e-9);
    let widening = passive::RPPD_SUBCIRCUIT_WIDENING + passive::RPPD_MODEL_WIDENING;
    passive::RPPD_SHEET_RESISTANCE * l / (w + widening) + 2.0 * passive::RPPD_HEAD_RESISTANCE / w
}

fn fitted(root: &Path, mos: &Mos) -> Result<Level1Fit> {
    let file = match mos.l {
        1_000 => "hv_mos_l1u.txt",
        2_000 => "hv_mos_l2u.txt",
        other => return Err(Error::Description(format!("no kit sweep at L = {other} nm"))),
    };
    fit_file(&root.join(FIT_SWEEPS).join(file), mos.kind, FIT_BIAS)
}

fn ratio(mos: &Mos, units: usize) -> f64 {
    units as f64 * mos.w as f64 / mos.l as f64
}

fn gm(fit: &Level1Fit, mos: &Mos, units: usize, current: f64) -> f64 {
    (2.0 * fit.kp * ratio(mos, units) * current).sqrt()
}

fn device(text: &mut String, name: &str, mos: &Mos, units: usize, current: f64) {
    let kind = if mos.kind == MosKind::HvNmos { "NMOS" } else { "PMOS" };
    let _ = writeln!(
        text,
        "{name:<10} {kind}  {:>5.1}/{:<4.1} {units:>4}  {:>7.1}  {:>7.1}",
        mos.w as f64 / 1000.0,
        mos.l as f64 / 1000.0,
        units as f64 * mos.w as f64 / 1000.0,
        current * 1e6
    );
}

// ---------------------------------------------------------------- reports ---

pub fn ota_report(root: &Path, s: &OtaSizes) -> Result<String> {
    let ibias = REFERENCE_CURRENT;
    let iss = ibias * s.tail_units as f64 / s.bias_units as f64;
    let ioq = ibias * s.sink_units as f64 / s.bias_units as f64;
    let mut text = String::from("multa_ota sizing at tt, 27 C, 3.3 V, IBIAS = 10 uA\n\n");

    text.push_str("device     type  unit W/L  units  W (um)  ID (uA)\n");
    device(&mut text, "M1, M2", &s.pair, s.pair_units, iss / 2.0);
    device(&mut text, "M1E, M2E", &s.load, s.load_units, iss / 2.0);
    device(&mut text, "M3", &s.driver, s.driver_units, ioq);
    device(&mut text, "MB", &s.sink, s.bias_units, ibias);
    device(&mut text, "M0", &s.sink, s.tail_units, iss);
    device(&mut text, "M4", &s.sink, s.sink_units, ioq);

    let pair = fitted(root, &s.pair)?;
    let driver = fitted(root, &s.driver)?;
    let gm1 = gm(&pair, &s.pair, s.pair_units, iss / 2.0);
    let gm3 = gm(&driver, &s.driver, s.driver_units, ioq);
    let cc = s.miller_units as f64 * mim(s.miller.0, s.miller.1);
    let rz = s.nulling_units as f64 * rppd(s.nulling.0, s.nulling.1);
    let ft = gm1 / (2.0 * PI * cc);
    let slew = iss / cc;

    let _ = writeln!(text, "\nLevel 1 fit of the kit sweeps ({FIT_SWEEPS})");
    let _ = writeln!(text, "  {pair}");
    let _ = writeln!(text, "  {driver}");

    text.push_str("\nfigure                        value  unit   from\n");
    let rows = [
        ("ISS", iss * 1e6, "uA", "mirror units"),
        ("IOQ", ioq * 1e6, "uA", "mirror units"),
        ("gm1", gm1 * 1e6, "uS", "Level 1"),
        ("gm3", gm3 * 1e6, "uS", "Level 1"),
        ("Cc", cc * 1e12, "pF", "cap_cmim units"),
        ("Rz", rz * 1e-3, "kOhm", "rppd units"),
        ("1 / gm3", 1e-3 / gm3, "kOhm", "Level 1"),
        ("fT = gm1 / (2 pi Cc)", ft * 1e-6, "MHz", "eq. 12.2"),
        ("SR = ISS / Cc", slew * 1e-6, "V/us", "eq. 12.2"),
    ];
    for (name, value, unit, from) in rows {
        let _ = writeln!(text, "{name:<24} {value:>10.3}  {unit:<5}  {from}");
    }
    text.push_str(
        "\nThe unit counts come from the table-based sizing at every corner, whose\n\
         figures follow. The Level 1 figures above are the notes' equations 12.2\n\
         at tt, for comparison.\n",
    );
    Ok(text)
}

pub fn bias_report(s: &BiasSizes) -> Result<String> {
    let mut text = String::from("multa_bias sizing at tt, 27 C, 3.3 V\n\n");
    text.push_str("device     type  unit W/L  units  W (um)  ID (uA)\n");
    let i = REFERENCE_CURRENT;
    device(&mut text, "MN1", &s.core, s.core_units, i);
    device(&mut text, "MN2", &s.core, s.core_units * s.ratio, i);
    device(&mut text, "MP1, MP2", &s.mirror, s.mirror_units, i);
    device(&mut text, "MP copies", &s.mirror, s.mirror_units, i);
    device(&mut text, "MND, MNIBN", &s.sink, s.sink_units, i);

    let rs = s.source_units as f64 * rppd(s.source.0, s.source.1);
    let thermal = 1.380649e-23 * 300.15 / 1.602176634e-19;
    let weak = thermal * (s.ratio as f64).ln() / rs;
    let sloped = SLOPE * weak;

    text.push_str("\nfigure                        value  unit   from\n");
    let rows = [
        ("RS", rs * 1e-3, "kOhm", "rppd units"),
        ("UT ln(K) / RS", weak * 1e6, "uA", "weak inversion, n = 1"),
        ("n UT ln(K) / RS", sloped * 1e6, "uA", "weak inversion, n = 1.4"),
    ];
    for (name, value, unit, from) in rows {
        let _ = writeln!(text, "{name:<24} {value:>10.3}  {unit:<5}  {from}");
    }
    text.push_str(
        "\nThe pair works near weak inversion with body effect on the K side, so its\n\
         slope factor n is not known by hand. The length of RS is that at which the\n\
         loop solved on the device tables gives 10 uA at tt, and the startup rows of\n\
         the multa_ota sizing give the reference current at every corner.\n",
    );
    Ok(text)
}

// ---------------------------------------------------------------- predicted -

/// Names in the order of `listed`, then the others in the order first met.
fn ordered<'a>(listed: impl Iterator<Item = &'a str>, found: impl Iterator<Item = &'a str>) -> Vec<&'a str> {
    let mut names: Vec<&str> = Vec::new();
    let found: Vec<&str> = found.collect();
    for name in listed.filter(|name| found.contains(name)).chain(found.iter().copied()) {
        if !names.contains(&name) {
            names.push(name);
        }
    }
    names
}

/// The systematic input offset of the sizes at each corner, a corner a column.
pub fn offset_table(offsets: &[(String, f64)]) -> String {
    let mut text = String::from("\nsystematic input offset, OUT less INP in a buffer, from the current ratio of\nM3 and M4 against the load, which no row reads\n\n");
    let _ = write!(text, "{:<15} {:<5}", "figure", "unit");
    for (corner, _) in offsets {
        let _ = write!(text, " {corner:>w$}", w = corner.len().max(9));
    }
    let _ = write!(text, "\n{:<15} {:<5}", "offset", "mV");
    for (corner, value) in offsets {
        let _ = write!(text, " {:>w$.4}", value * 1e3, w = corner.len().max(9));
    }
    text.push('\n');
    text
}

/// The predicted figure of every row at every corner, a row a line and a
/// corner a column, "-" where the sizing predicts none. `origin` names the
/// limits file.
pub fn predicted_table(limits: &Limits, predicted: &[Predicted], origin: &str) -> String {
    if predicted.is_empty() {
        return format!("The sizing predicts no figure of any row of {origin}.\n");
    }
    let rows = ordered(
        limits.rows.iter().map(|row| row.name.as_str()),
        predicted.iter().map(|p| p.row.as_str()),
    );
    let corners = ordered(
        limits.corners.iter().map(|corner| corner.name.as_str()),
        predicted.iter().map(|p| p.corner.as_str()),
    );

    let mut lines = vec![["row", "unit"]
        .iter()
        .chain(corners.iter())
        .map(|s| s.to_string())
        .collect::<Vec<_>>()];
    for row in &rows {
        let found: Vec<&Predicted> = predicted.iter().filter(|p| p.row == *row).collect();
        let mut line = vec![row.to_string(), found[0].unit.clone()];
        for corner in &corners {
            line.push(match found.iter().find(|p| p.corner == *corner) {
                Some(p) => format!("{:.4}", p.value),
                None => "-".into(),
            });
        }
        lines.push(line);
    }

    let columns = lines[0].len();
    let widths: Vec<usize> = (0..columns)
        .map(|column| lines.iter().map(|line| line[column].len()).max().unwrap_or(0))
        .collect();
    let mut text = format!("predicted figures for {origin}, in the unit of each row\n\n");
    for line in &lines {
        let cells: Vec<String> = line
            .iter()
            .zip(&widths)
            .enumerate()
            .map(|(column, (cell, width))| {
                if column < 2 {
                    format!("{cell:<width$}")
                } else {
                    format!("{cell:>width$}")
                }
            })
            .collect();
        let _ = writeln!(text, "{}", cells.join("  ").trim_end());
    }
    text
}

/// The predicted figures as CSV with the columns row, corner, value, unit.
pub fn predicted_csv(predicted: &[Predicted]) -> String {
    let mut text = String::from("row,corner,value,unit\n");
    for p in predicted {
        let _ = writeln!(text, "{},{},{},{}", p.row, p.corner, p.value, p.unit);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn passive_units_match_hand_values() {
        // hand value, 1.5 fF/um2 x 100 um2 + 2 x 40 aF/um x 20 um = 151.6 fF
        assert!((mim(10_000, 10_000) - 151.6e-15).abs() < 1e-18);
        // hand value, 260 x 5 / 1.012 + 2 x 35 = 1354.58 ohm
        assert!((rppd(1_000, 5_000) - 1354.58).abs() < 0.01);
    }

    fn limits() -> Limits {
        let text = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n\
                    [[corner]]\nname = \"ss_hot_low\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = 125\n\
                    [[spec]]\nname = \"dc_gain\"\nfigure = \"loop.dc_gain_db\"\nmin = 66\nunit = \"dB\"\n\
                    [[spec]]\nname = \"ugf\"\nfigure = \"loop.ugf_mhz\"\nmin = 8\nunit = \"MHz\"\n";
        Limits::parse(text, "test.toml").unwrap()
    }

    fn predicted(row: &str, corner: &str, value: f64, unit: &str) -> Predicted {
        Predicted {
            corner: corner.into(),
            row: row.into(),
            value,
            unit: unit.into(),
        }
    }

    #[test]
    fn predicted_figures_stand_in_the_order_of_the_limits() {
        let figures = [
            predicted("ugf", "ss_hot_low", 9.5, "MHz"),
            predicted("dc_gain", "tt", 84.25, "dB"),
            predicted("ugf", "tt", 12.0, "MHz"),
        ];
        let table = predicted_table(&limits(), &figures, "test.toml");
        let lines: Vec<&str> = table.lines().skip(2).collect();
        assert_eq!(lines[0], "row      unit       tt  ss_hot_low");
        assert_eq!(lines[1], "dc_gain  dB    84.2500           -");
        assert_eq!(lines[2], "ugf      MHz   12.0000      9.5000");
        assert_eq!(
            predicted_csv(&figures[..1]),
            "row,corner,value,unit\nugf,ss_hot_low,9.5,MHz\n"
        );
    }

    #[test]
    fn no_predicted_figure_is_said_and_none_made_up() {
        let table = predicted_table(&limits(), &[], "test.toml");
        assert_eq!(table, "The sizing predicts no figure of any row of test.toml.\n");
        assert_eq!(predicted_csv(&[]), "row,corner,value,unit\n");
    }
}
