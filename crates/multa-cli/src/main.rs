// ----------------------------------------------------------------------------
// main.rs    the multa command
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use multa::build::{build_all, build_named, Options, LIMITS};
use multa::cells::{self, NAMES};
use multa::sizing::{design, notes_example, report, sg13g2};
use multa::symbol;

const USAGE: &str = "usage: multa build CELL|all [--root DIR] [--sizes FILE] [--limits FILE]
       multa list
       multa symbol CELL [--root DIR]
       multa size notes-example [--values]
       multa size ota [--root DIR] [--limits FILE] [--csv]
       multa size bias [--root DIR] [--limits FILE]";

fn main() -> ExitCode {
    // the root, the size set and the limits may be any path, the other words must be text
    let mut root = PathBuf::from(".");
    let mut sizes = None;
    let mut limits = None;
    let mut words = Vec::new();
    let mut arguments = std::env::args_os().skip(1);
    while let Some(word) = arguments.next() {
        if word == "--root" || word == "--sizes" || word == "--limits" {
            let Some(path) = arguments.next() else {
                return usage();
            };
            if word == "--root" {
                root = PathBuf::from(path);
            } else if word == "--sizes" {
                sizes = Some(PathBuf::from(path));
            } else {
                limits = Some(PathBuf::from(path));
            }
        } else {
            match word.into_string() {
                Ok(text) => words.push(text),
                Err(_) => return usage(),
            }
        }
    }
    let words: Vec<&str> = words.iter().map(String::as_str).collect();
    let defaults = Options::from_env(&root);
    let options = || Options {
        sizes: sizes.clone(),
        limits: limits.clone().unwrap_or_else(|| defaults.limits.clone()),
        ..defaults.clone()
    };
    if sizes.is_some() && !matches!(words.as_slice(), ["build", _]) {
        return usage();
    }
    if limits.is_some() && !matches!(words.as_slice(), ["build", _] | ["size", "ota" | "bias", ..]) {
        return usage();
    }
    // the limits file as given, or as the project names it, for the report
    let origin = match &limits {
        Some(path) => path.display().to_string(),
        None => LIMITS.to_string(),
    };

    match words.as_slice() {
        ["list"] => {
            for name in NAMES {
                println!("{name}");
            }
            ExitCode::SUCCESS
        }
        ["build", "all"] => {
            let mut failed = Vec::new();
            for (name, result) in build_all(&options()) {
                match result {
                    Ok(paths) => wrote(&paths),
                    Err(error) => {
                        eprintln!("multa: {name}: {error}");
                        failed.push(name);
                    }
                }
            }
            if failed.is_empty() {
                return ExitCode::SUCCESS;
            }
            eprintln!(
                "multa: {} of {} cells failed: {}",
                failed.len(),
                NAMES.len(),
                failed.join(" ")
            );
            ExitCode::FAILURE
        }
        ["build", name] => match build_named(name, &options()) {
            Ok(paths) => {
                wrote(&paths);
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("multa: {name}: {error}");
                ExitCode::FAILURE
            }
        },
        ["symbol", name] => match symbol::write(name, &defaults) {
            Ok(path) => {
                wrote(&[path]);
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("multa: symbol {name}: {error}");
                ExitCode::FAILURE
            }
        },
        ["size", block @ ("ota" | "bias"), flags @ ..] => {
            let csv = match (*block, flags) {
                (_, []) => false,
                ("ota", ["--csv"]) => true,
                _ => return usage(),
            };
            let options = options();
            let report = cells::sized(&options.limits, &options.tables).and_then(|(limits, sized)| match *block {
                "ota" if csv => Ok(sg13g2::predicted_csv(&sized.predicted)),
                "ota" => sg13g2::ota_report(&root, &sized.ota).map(|text| {
                    text + "\n"
                        + &sg13g2::predicted_table(&limits, &sized.predicted, &origin)
                        + &sg13g2::offset_table(&sized.offsets)
                }),
                _ => sg13g2::bias_report(&sized.bias),
            });
            match report {
                Ok(text) => print!("{text}"),
                Err(error) => {
                    eprintln!("multa: size {block}: {error}");
                    return ExitCode::FAILURE;
                }
            }
            ExitCode::SUCCESS
        }
        ["size", "notes-example", flags @ ..] => {
            let values = match flags {
                [] => false,
                ["--values"] => true,
                _ => return usage(),
            };
            match design(&notes_example()) {
                Ok(sized) if values => print!("{}", report::values(&sized)),
                Ok(sized) => print!("{}", report::table(&sized)),
                Err(error) => {
                    eprintln!("multa: notes-example: {error}");
                    return ExitCode::FAILURE;
                }
            }
            ExitCode::SUCCESS
        }
        _ => usage(),
    }
}

fn wrote(paths: &[PathBuf]) {
    for path in paths {
        println!("wrote {}", path.display());
    }
}

fn usage() -> ExitCode {
    eprintln!("{USAGE}");
    ExitCode::from(2)
}
