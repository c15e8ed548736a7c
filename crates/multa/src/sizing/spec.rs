// ----------------------------------------------------------------------------
// spec.rs    corners and rows of a limits file
// ----------------------------------------------------------------------------

use std::path::Path;

use toml::value::{Table, Value};

use super::error::{input, Result};

/// Passive corners that the kit's corner libraries name.
const PASSIVE_CORNERS: [&str; 3] = ["typ", "bcs", "wcs"];

/// One corner of the specification, VDD in V and temperature in C.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
}

/// One row of the specification, limits in the row's unit.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub stretch: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

// ---------------------------------------------------------------- fields ----

/// One table of the file with its place, "corner 2" or "spec dc_gain".
struct Entry<'a> {
    origin: &'a str,
    place: String,
    table: &'a Table,
}

impl Entry<'_> {
    fn field(&self, key: &str) -> String {
        format!("{}.{key}", self.place)
    }

    fn text(&self, key: &str) -> Result<Option<String>> {
        match self.table.get(key) {
            None => Ok(None),
            Some(Value::String(text)) if !text.trim().is_empty() => Ok(Some(text.clone())),
            Some(other) => Err(input(self.origin, &self.field(key), format!("{other} is no name"))),
        }
    }

    fn required_text(&self, key: &str) -> Result<String> {
        self.text(key)?
            .ok_or_else(|| input(self.origin, &self.field(key), "missing"))
    }

    fn number(&self, key: &str) -> Result<Option<f64>> {
        let value = match self.table.get(key) {
            None => return Ok(None),
            Some(Value::Integer(value)) => *value as f64,
            Some(Value::Float(value)) => *value,
            Some(other) => return Err(input(self.origin, &self.field(key), format!("{other} is no number"))),
        };
        if !value.is_finite() {
            return Err(input(
                self.origin,
                &self.field(key),
                format!("{value} is no finite number"),
            ));
        }
        Ok(Some(value))
    }

    fn required_number(&self, key: &str) -> Result<f64> {
        self.number(key)?
            .ok_or_else(|| input(self.origin, &self.field(key), "missing"))
    }

    fn passive(&self, key: &str) -> Result<String> {
        let corner = self.text(key)?.unwrap_or_else(|| "typ".to_string());
        if !PASSIVE_CORNERS.contains(&corner.as_str()) {
            return Err(input(
                self.origin,
                &self.field(key),
                format!("{corner} is none of {}", PASSIVE_CORNERS.join(", ")),
            ));
        }
        Ok(corner)
    }
}

fn entries<'a>(document: &'a Table, origin: &'a str, key: &str) -> Result<Vec<Entry<'a>>> {
    let Some(value) = document.get(key) else {
        return Err(input(origin, key, "missing"));
    };
    let Value::Array(items) = value else {
        return Err(input(origin, key, "is no list of tables"));
    };
    if items.is_empty() {
        return Err(input(origin, key, "is empty"));
    }
    items
        .iter()
        .enumerate()
        .map(|(index, item)| match item {
            Value::Table(table) => Ok(Entry {
                origin,
                place: format!("{key} {}", index + 1),
                table,
            }),
            other => Err(input(
                origin,
                &format!("{key} {}", index + 1),
                format!("{other} is no table"),
            )),
        })
        .collect()
}

// ---------------------------------------------------------------- reading ---

fn corner(entry: &Entry) -> Result<Corner> {
    let corner = Corner {
        name: entry.required_text("name")?,
        process: entry.required_text("process")?,
        vdd: entry.required_number("vdd")?,
        temp: entry.required_number("temp")?,
        res: entry.passive("res")?,
        cap: entry.passive("cap")?,
    };
    if corner.vdd <= 0.0 {
        return Err(input(
            entry.origin,
            &entry.field("vdd"),
            format!("{} V is no supply", corner.vdd),
        ));
    }
    if corner.temp < -273.15 {
        return Err(input(
            entry.origin,
            &entry.field("temp"),
            format!("{} C is below absolute zero", corner.temp),
        ));
    }
    Ok(corner)
}

fn row(entry: &Entry) -> Result<Row> {
    let name = entry.required_text("name")?;
    let entry = Entry {
        place: format!("spec {name}"),
        ..*entry
    };
    let stretch = match entry.table.get("stretch") {
        None => false,
        Some(Value::Boolean(value)) => *value,
        Some(other) => {
            return Err(input(
                entry.origin,
                &entry.field("stretch"),
                format!("{other} is no true or false"),
            ))
        }
    };
    if let Some(at) = entry.table.get("at") {
        let Value::Table(conditions) = at else {
            return Err(input(entry.origin, &entry.field("at"), format!("{at} is no table")));
        };
        let at = Entry {
            place: entry.field("at"),
            table: conditions,
            ..entry
        };
        for key in conditions.keys() {
            at.required_number(key)?;
        }
    }
    let row = Row {
        figure: entry.required_text("figure")?,
        min: entry.number("min")?,
        max: entry.number("max")?,
        unit: entry.required_text("unit")?,
        stretch,
        name,
    };
    match (row.min, row.max) {
        (None, None) => Err(input(entry.origin, &entry.field("min"), "missing, and so is max")),
        (Some(min), Some(max)) if min > max => Err(input(
            entry.origin,
            &entry.field("max"),
            format!("{max} lies under min = {min}"),
        )),
        _ => Ok(row),
    }
}

fn unique<'a>(origin: &str, key: &str, names: impl Iterator<Item = &'a String>) -> Result<()> {
    let mut seen: Vec<&String> = Vec::new();
    for name in names {
        if seen.contains(&name) {
            return Err(input(origin, key, format!("{name} is named twice")));
        }
        seen.push(name);
    }
    Ok(())
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|error| input(&origin, "file", error))?;
        Limits::parse(&text, &origin)
    }

    /// The corners and rows of a limits file's text, ORIGIN naming it in errors.
    pub fn parse(text: &str, origin: &str) -> Result<Limits> {
        let document: Table = toml::from_str(text).map_err(|error| input(origin, "text", error))?;
        let corners = entries(&document, origin, "corner")?
            .iter()
            .map(corner)
            .collect::<Result<Vec<_>>>()?;
        let rows = entries(&document, origin, "spec")?
            .iter()
            .map(row)
            .collect::<Result<Vec<_>>>()?;
        unique(origin, "corner", corners.iter().map(|corner| &corner.name))?;
        unique(origin, "spec", rows.iter().map(|row| &row.name))?;
        Ok(Limits { corners, rows })
    }

    pub fn row(&self, name: &str) -> Option<&Row> {
        self.rows.iter().find(|row| row.name == name)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = r#"
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot_low"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "ugf"
figure = "loop.ugf_mhz"
min    = 8
unit   = "MHz"

[[spec]]
name   = "out_low"
figure = "range.out_low_v"
max    = 0.35
unit   = "V"
at     = {vdd = 3.3}

[[spec]]
name    = "psrr_vdd"
figure  = "psrr.vdd_10k_db"
min     = 60
unit    = "dB"
stretch = true
"#;

    fn refused(text: &str) -> String {
        Limits::parse(text, "test.limits.toml").unwrap_err().to_string()
    }

    #[test]
    fn reads_corners_and_rows() {
        let limits = Limits::parse(TEXT, "test.limits.toml").unwrap();
        assert_eq!(limits.corners.len(), 2);
        let hot = &limits.corners[1];
        assert_eq!(
            (hot.vdd, hot.temp, hot.res.as_str(), hot.cap.as_str()),
            (3.0, 125.0, "wcs", "wcs")
        );
        assert_eq!(
            (limits.corners[0].res.as_str(), limits.corners[0].cap.as_str()),
            ("typ", "typ")
        );
        let ugf = limits.row("ugf").unwrap();
        assert_eq!((ugf.min, ugf.max, ugf.stretch), (Some(8.0), None, false));
        assert_eq!(limits.row("out_low").unwrap().max, Some(0.35));
        assert!(limits.row("psrr_vdd").unwrap().stretch);
    }

    #[test]
    fn reads_the_locked_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/afe.limits.toml");
        let limits = Limits::read(&path).unwrap();
        assert_eq!(limits.corners.len(), 7);
        assert_eq!(limits.row("supply_current").unwrap().max, Some(300.0));
    }

    #[test]
    fn missing_fields_are_named() {
        let error = refused(&TEXT.replace("vdd     = 3.0\n", ""));
        assert!(error.contains("test.limits.toml: corner 2.vdd: missing"), "{error}");
        let error = refused(&TEXT.replace("min    = 8\n", ""));
        assert!(error.contains("spec ugf.min: missing, and so is max"), "{error}");
        let error = refused(&TEXT.replace("unit   = \"MHz\"\n", ""));
        assert!(error.contains("spec ugf.unit: missing"), "{error}");
        let error = refused("kind = \"analog\"\n");
        assert!(error.contains("test.limits.toml: corner: missing"), "{error}");
    }

    #[test]
    fn garbled_fields_are_named() {
        let cases = [
            ("temp    = 125", "temp    = \"hot\"", "corner 2.temp"),
            ("res     = \"wcs\"", "res     = \"worst\"", "corner 2.res"),
            ("vdd     = 3.0", "vdd     = -3.0", "corner 2.vdd"),
            ("min    = 8", "min    = \"eight\"", "spec ugf.min"),
            ("stretch = true", "stretch = \"yes\"", "spec psrr_vdd.stretch"),
            (
                "at     = {vdd = 3.3}",
                "at     = {vdd = \"high\"}",
                "spec out_low.at.vdd",
            ),
            ("name   = \"out_low\"", "name   = \"ugf\"", "ugf is named twice"),
        ];
        for (given, garbled, named) in cases {
            assert!(TEXT.contains(given), "{given}");
            let error = refused(&TEXT.replace(given, garbled));
            assert!(error.contains(named), "{garbled}: {error}");
        }
        let error = refused("[[corner]\nname = 1\n");
        assert!(error.contains("test.limits.toml: text"), "{error}");
    }

    #[test]
    fn unreadable_file_is_named() {
        let error = Limits::read(Path::new("/nonexistent/nokit.limits.toml")).unwrap_err();
        assert!(error.to_string().contains("nokit.limits.toml: file"), "{error}");
    }
}
