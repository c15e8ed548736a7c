// ----------------------------------------------------------------------------
// main.rs    the multa command
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use multa::blocks::{bias::BiasSizes, ota::OtaSizes};
use multa::build::{build_all, build_named, Options};
use multa::cells::NAMES;
use multa::sizing::{design, notes_example, report, sg13g2};

const USAGE: &str =
    "usage: multa build CELL|all [--root DIR] [--sizes FILE]\n       multa list\n       multa size notes-example [--values]\n       multa size ota [--root DIR]\n       multa size bias";

fn main() -> ExitCode {
    // the root and the size set may be any path, the other words must be text
    let mut root = PathBuf::from(".");
    let mut sizes = None;
    let mut words = Vec::new();
    let mut arguments = std::env::args_os().skip(1);
    while let Some(word) = arguments.next() {
        if word == "--root" || word == "--sizes" {
            let Some(path) = arguments.next() else {
                return usage();
            };
            if word == "--root" {
                root = PathBuf::from(path);
            } else {
                sizes = Some(PathBuf::from(path));
            }
        } else {
            match word.into_string() {
                Ok(text) => words.push(text),
                Err(_) => return usage(),
            }
        }
    }
    let words: Vec<&str> = words.iter().map(String::as_str).collect();
    let options = || Options {
        sizes: sizes.clone(),
        ..Options::from_env(&root)
    };
    if sizes.is_some() && !matches!(words.as_slice(), ["build", _]) {
        return usage();
    }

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
        ["size", block @ ("ota" | "bias")] => {
            let report = match *block {
                "ota" => OtaSizes::sg13g2().and_then(|sizes| sg13g2::ota_report(&root, &sizes)),
                _ => BiasSizes::sg13g2().and_then(|sizes| sg13g2::bias_report(&sizes)),
            };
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
