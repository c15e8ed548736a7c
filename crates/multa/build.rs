// ----------------------------------------------------------------------------
// build.rs    tech constants from tech/sg13g2.json
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::env;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

const TECH_FILE: &str = "../../tech/sg13g2.json";

#[derive(Deserialize)]
struct Tech {
    grid: i64,
    layers: Vec<Layer>,
    rules: BTreeMap<String, i64>,
    counts: BTreeMap<String, i64>,
    areas: BTreeMap<String, i64>,
    pcell: BTreeMap<String, i64>,
    passives: BTreeMap<String, Figure>,
}

#[derive(Deserialize)]
struct Layer {
    constant: String,
    name: String,
    purpose: String,
    layer: i16,
    datatype: i16,
}

#[derive(Deserialize)]
struct Figure {
    value: f64,
    unit: String,
    from: String,
}

// ----------------------------------------------------------------------------
// Rust text
// ----------------------------------------------------------------------------

fn constant(name: &str) -> &str {
    let first = name.chars().next();
    let valid = first.is_some_and(|c| c.is_ascii_uppercase())
        && name
            .chars()
            .all(|c| c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_');
    if !valid {
        panic!("{TECH_FILE}: {name:?} is not a constant name");
    }
    name
}

fn numbers(text: &mut String, indent: &str, table: &BTreeMap<String, i64>) {
    for (name, value) in table {
        let _ = writeln!(text, "{indent}pub const {}: i64 = {value};", constant(name));
    }
}

fn render(tech: &Tech) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "pub const GRID: i64 = {};", tech.grid);

    for layer in &tech.layers {
        let _ = writeln!(
            text,
            "pub const {}: Layer = Layer {{ name: {:?}, purpose: {:?}, layer: {}, datatype: {} }};",
            constant(&layer.constant),
            layer.name,
            layer.purpose,
            layer.layer,
            layer.datatype
        );
    }
    let all: Vec<&str> = tech.layers.iter().map(|layer| layer.constant.as_str()).collect();
    let _ = writeln!(text, "pub const ALL_LAYERS: &[Layer] = &[{}];", all.join(", "));

    text.push_str("pub mod rule {\n");
    numbers(&mut text, "    ", &tech.rules);
    numbers(&mut text, "    ", &tech.counts);
    text.push_str("    pub mod area {\n");
    numbers(&mut text, "        ", &tech.areas);
    text.push_str("    }\n}\n");

    text.push_str("pub mod pcell {\n");
    numbers(&mut text, "    ", &tech.pcell);
    text.push_str("}\n");

    text.push_str("pub mod passive {\n");
    for (name, figure) in &tech.passives {
        let _ = writeln!(text, "    /// {}, in {}", figure.from, figure.unit);
        let _ = writeln!(text, "    pub const {}: f64 = {:?};", constant(name), figure.value);
    }
    text.push_str("}\n");
    text
}

// ----------------------------------------------------------------------------
// Build
// ----------------------------------------------------------------------------

fn main() {
    let manifest = env::var("CARGO_MANIFEST_DIR").expect("cargo sets CARGO_MANIFEST_DIR");
    let source: PathBuf = Path::new(&manifest).join(TECH_FILE);
    println!("cargo:rerun-if-changed={}", source.display());
    println!("cargo:rerun-if-changed=build.rs");

    let json = fs::read_to_string(&source).unwrap_or_else(|error| panic!("cannot read {}: {error}", source.display()));
    let tech: Tech =
        serde_json::from_str(&json).unwrap_or_else(|error| panic!("{} is not a tech file: {error}", source.display()));

    let out = Path::new(&env::var("OUT_DIR").expect("cargo sets OUT_DIR")).join("sg13g2.rs");
    fs::write(&out, render(&tech)).unwrap_or_else(|error| panic!("cannot write {}: {error}", out.display()));
}
