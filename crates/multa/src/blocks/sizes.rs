// ----------------------------------------------------------------------------
// sizes.rs    size sets of the blocks, read from TOML
// ----------------------------------------------------------------------------

use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::netlist::Mos;
use crate::sizing::sizes::{BiasSizes, OtaSizes};

/// The sizes of multa_ota and multa_bias that one build draws.
#[derive(Clone, Debug)]
pub struct SizeSet {
    pub ota: OtaSizes,
    pub bias: BiasSizes,
}

/// A size set as read from its file, whose fields replace those of the
/// sizes that sizing returns.
pub struct SizeFile {
    file: SetFile,
    origin: String,
}

// ---------------------------------------------------------------- file ------

/// A device as written in a set, W and L in um, the model kept when left out.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Device {
    model: Option<String>,
    w: f64,
    l: f64,
}

/// A capacitor or resistor unit, W and L in um.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Unit {
    w: f64,
    l: f64,
}

#[derive(Deserialize, Default)]
#[serde(deny_unknown_fields)]
struct OtaFile {
    pair: Option<Device>,
    pair_units: Option<usize>,
    load: Option<Device>,
    load_units: Option<usize>,
    load_rows: Option<usize>,
    driver: Option<Device>,
    driver_units: Option<usize>,
    sink: Option<Device>,
    bias_units: Option<usize>,
    tail_units: Option<usize>,
    sink_units: Option<usize>,
    bias_rows: Option<usize>,
    miller: Option<Unit>,
    miller_units: Option<usize>,
    nulling: Option<Unit>,
    nulling_units: Option<usize>,
}

#[derive(Deserialize, Default)]
#[serde(deny_unknown_fields)]
struct BiasFile {
    core: Option<Device>,
    core_units: Option<usize>,
    core_rows: Option<usize>,
    ratio: Option<usize>,
    source: Option<Unit>,
    source_units: Option<usize>,
    mirror: Option<Device>,
    mirror_units: Option<usize>,
    mirror_rows: Option<usize>,
    sink: Option<Device>,
    sink_units: Option<usize>,
    sink_rows: Option<usize>,
    charge: Option<Device>,
    charge_stack: Option<usize>,
    kick: Option<Device>,
    sense_units: Option<usize>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SetFile {
    ota: Option<OtaFile>,
    bias: Option<BiasFile>,
}

// ---------------------------------------------------------------- reading ---

impl SizeFile {
    pub fn read(path: &Path) -> Result<SizeFile> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        SizeFile::parse(&text, &path.display().to_string())
    }

    /// A set from TOML text; `origin` names the text in errors.
    pub fn parse(text: &str, origin: &str) -> Result<SizeFile> {
        let file: SetFile = toml::from_str(text).map_err(|e| Error::Description(format!("size set {origin}: {e}")))?;
        Ok(SizeFile {
            file,
            origin: origin.to_string(),
        })
    }

    /// The sizes of `base` with every field that the set gives replaced.
    pub fn apply(&self, base: &SizeSet) -> Result<SizeSet> {
        let origin = &self.origin;
        let failed = |key: &str, cause: String| Error::Description(format!("size set {origin}: {key}: {cause}"));
        let mut set = base.clone();

        let none = OtaFile::default();
        let ota = self.file.ota.as_ref().unwrap_or(&none);
        let sizes = &mut set.ota;
        let devices = [
            ("ota.pair", &ota.pair, &mut sizes.pair),
            ("ota.load", &ota.load, &mut sizes.load),
            ("ota.driver", &ota.driver, &mut sizes.driver),
            ("ota.sink", &ota.sink, &mut sizes.sink),
        ];
        for (key, given, mos) in devices {
            if let Some(device) = given {
                *mos = device.mos(mos).map_err(|e| failed(key, e.to_string()))?;
            }
        }
        let counts = [
            (ota.pair_units, &mut sizes.pair_units),
            (ota.load_units, &mut sizes.load_units),
            (ota.load_rows, &mut sizes.load_rows),
            (ota.driver_units, &mut sizes.driver_units),
            (ota.bias_units, &mut sizes.bias_units),
            (ota.tail_units, &mut sizes.tail_units),
            (ota.sink_units, &mut sizes.sink_units),
            (ota.bias_rows, &mut sizes.bias_rows),
            (ota.miller_units, &mut sizes.miller_units),
            (ota.nulling_units, &mut sizes.nulling_units),
        ];
        for (given, count) in counts {
            if let Some(value) = given {
                *count = value;
            }
        }
        for (key, given, unit) in [
            ("ota.miller", &ota.miller, &mut sizes.miller),
            ("ota.nulling", &ota.nulling, &mut sizes.nulling),
        ] {
            if let Some(given) = given {
                *unit = given.size().map_err(|e| failed(key, e))?;
            }
        }

        let none = BiasFile::default();
        let bias = self.file.bias.as_ref().unwrap_or(&none);
        let sizes = &mut set.bias;
        let devices = [
            ("bias.core", &bias.core, &mut sizes.core),
            ("bias.mirror", &bias.mirror, &mut sizes.mirror),
            ("bias.sink", &bias.sink, &mut sizes.sink),
            ("bias.charge", &bias.charge, &mut sizes.charge),
            ("bias.kick", &bias.kick, &mut sizes.kick),
        ];
        for (key, given, mos) in devices {
            if let Some(device) = given {
                *mos = device.mos(mos).map_err(|e| failed(key, e.to_string()))?;
            }
        }
        let counts = [
            (bias.core_units, &mut sizes.core_units),
            (bias.core_rows, &mut sizes.core_rows),
            (bias.ratio, &mut sizes.ratio),
            (bias.source_units, &mut sizes.source_units),
            (bias.mirror_units, &mut sizes.mirror_units),
            (bias.mirror_rows, &mut sizes.mirror_rows),
            (bias.sink_units, &mut sizes.sink_units),
            (bias.sink_rows, &mut sizes.sink_rows),
            (bias.charge_stack, &mut sizes.charge_stack),
            (bias.sense_units, &mut sizes.sense_units),
        ];
        for (given, count) in counts {
            if let Some(value) = given {
                *count = value;
            }
        }
        if let Some(source) = &bias.source {
            sizes.source = source.size().map_err(|e| failed("bias.source", e))?;
        }
        Ok(set)
    }
}

/// A length in um as a whole number of nm.
fn nanometres(name: &str, um: f64) -> std::result::Result<i64, String> {
    let nm = um * 1_000.0;
    if !nm.is_finite() || nm <= 0.0 || (nm - nm.round()).abs() > 1e-6 {
        return Err(format!("{name} = {um} um is no positive whole number of nm"));
    }
    Ok(nm.round() as i64)
}

impl Device {
    fn mos(&self, kept: &Mos) -> Result<Mos> {
        let model = self.model.clone().unwrap_or_else(|| kept.kind.model().to_string());
        let w = nanometres("w", self.w).map_err(Error::Description)?;
        let l = nanometres("l", self.l).map_err(Error::Description)?;
        Mos::new(&model, w, l)
    }
}

impl Unit {
    fn size(&self) -> std::result::Result<(i64, i64), String> {
        Ok((nanometres("w", self.w)?, nanometres("l", self.l)?))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn base() -> SizeSet {
        SizeSet {
            ota: OtaSizes::sg13g2().unwrap(),
            bias: BiasSizes::sg13g2().unwrap(),
        }
    }

    fn parse(text: &str) -> Result<SizeSet> {
        SizeFile::parse(text, "test.toml")?.apply(&base())
    }

    #[test]
    fn empty_set_keeps_the_sizes_it_is_applied_to() {
        let mut sized = base();
        sized.ota.driver_units = 44;
        sized.bias.core_units = 12;
        let set = SizeFile::parse("", "test.toml").unwrap().apply(&sized).unwrap();
        assert_eq!(set.ota.driver_units, 44);
        assert_eq!(set.bias.core_units, 12);
    }

    #[test]
    fn given_fields_replace_the_sizes() {
        let set = parse(
            "[ota]\ndriver_units = 44\ndriver = { w = 5, l = 1.5 }\nmiller = { w = 8, l = 8 }\nbias_rows = 2\n\
             [bias]\nsink_units = 3\nsink_rows = 2\nsource = { w = 1, l = 7.5 }\n",
        )
        .unwrap();
        assert_eq!(set.ota.driver_units, 44);
        assert_eq!((set.ota.driver.w, set.ota.driver.l), (5_000, 1_500));
        assert_eq!(set.ota.driver.kind.model(), "sg13_hv_pmos");
        assert_eq!(set.ota.miller, (8_000, 8_000));
        assert_eq!(set.ota.bias_rows, 2);
        assert_eq!((set.bias.sink_units, set.bias.sink_rows), (3, 2));
        assert_eq!(set.bias.source, (1_000, 7_500));
    }

    #[test]
    fn unknown_field_is_named() {
        let error = parse("[ota]\ndriver_unit = 44\n").unwrap_err().to_string();
        assert!(error.contains("test.toml") && error.contains("driver_unit"), "{error}");
        let error = parse("[amp]\ndriver_units = 44\n").unwrap_err().to_string();
        assert!(error.contains("amp"), "{error}");
    }

    #[test]
    fn garbled_text_is_refused() {
        for text in [
            "[ota\n",
            "[ota]\ndriver_units = -4\n",
            "[ota]\ndriver_units = \"many\"\n",
        ] {
            let error = parse(text).unwrap_err().to_string();
            assert!(error.contains("size set test.toml"), "{text}: {error}");
        }
    }

    #[test]
    fn length_off_the_nm_or_under_the_kit_is_named() {
        let error = parse("[ota]\nmiller = { w = 10.0005, l = 10 }\n")
            .unwrap_err()
            .to_string();
        assert!(error.contains("ota.miller: w = 10.0005 um"), "{error}");
        let error = parse("[bias]\nkick = { w = 0.1, l = 1 }\n").unwrap_err().to_string();
        assert!(error.contains("bias.kick") && error.contains("kit minimum"), "{error}");
        let error = parse("[ota]\ndriver = { model = \"nokit_pmos\", w = 10, l = 1 }\n")
            .unwrap_err()
            .to_string();
        assert!(error.contains("ota.driver") && error.contains("nokit_pmos"), "{error}");
    }
}
