// ----------------------------------------------------------------------------
// spec.rs    corners and rows of a limits file
// ----------------------------------------------------------------------------

use std::path::Path;

use serde::Deserialize;

use super::error::{Result, SizingError};

/// One corner of the specification; res and cap are "typ" when absent.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: String,
    #[serde(default = "typical")]
    pub cap: String,
}

/// One row of the specification, its bounds in the unit that its bench prints.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub unit: String,
    #[serde(default)]
    pub stretch: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
    #[serde(default)]
    spec: Vec<Row>,
}

fn typical() -> String {
    "typ".into()
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| SizingError::Input {
            origin: origin.clone(),
            cause: e.to_string(),
        })?;
        Limits::parse(&text, &origin)
    }

    /// The corners and rows of TOML text; `origin` names the text in errors.
    pub fn parse(text: &str, origin: &str) -> Result<Limits> {
        let refused = |cause: String| SizingError::Input {
            origin: origin.to_string(),
            cause,
        };
        let file: LimitsFile = toml::from_str(text).map_err(|e| refused(e.to_string()))?;
        if file.corner.is_empty() {
            return Err(refused("no [[corner]]".into()));
        }
        if file.spec.is_empty() {
            return Err(refused("no [[spec]] row".into()));
        }
        for row in &file.spec {
            if row.min.is_none() && row.max.is_none() {
                return Err(refused(format!("row {} has neither min nor max", row.name)));
            }
        }
        Ok(Limits {
            corners: file.corner,
            rows: file.spec,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corners_and_rows_are_read() {
        let text = "kind = \"analog\"\n\
                    [[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n\
                    [[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = 125\nres = \"wcs\"\ncap = \"wcs\"\n\
                    [[spec]]\nname = \"ugf\"\nfigure = \"loop.ugf_mhz\"\nmin = 8\nunit = \"MHz\"\nabout = \"f\"\n";
        let limits = Limits::parse(text, "test.toml").unwrap();
        assert_eq!(limits.corners.len(), 2);
        assert_eq!(
            (limits.corners[0].res.as_str(), limits.corners[1].cap.as_str()),
            ("typ", "wcs")
        );
        assert_eq!(limits.rows[0].min, Some(8.0));
        assert!(!limits.rows[0].stretch);
    }

    #[test]
    fn garbled_or_empty_limits_are_refused() {
        for text in ["[[corner]\n", "kind = \"analog\"\n"] {
            let error = Limits::parse(text, "test.toml").unwrap_err().to_string();
            assert!(error.starts_with("test.toml: "), "{error}");
        }
    }
}
