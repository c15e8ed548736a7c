// ----------------------------------------------------------------------------
// command.rs    the multa command run as a new user would
// ----------------------------------------------------------------------------

use std::ffi::OsStr;
use std::fs;
use std::os::unix::ffi::OsStrExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const VIEWS: [(&str, &str); 4] = [("spice", "spice"), ("cdl", "cdl"), ("gds", "gds"), ("lef", "lef")];
const BLOCKS: [&str; 3] = ["multa_ota", "multa_bias", "multa_afe"];

/// An empty project root of the test's own, with the leaf script of this checkout.
fn root(test: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(test);
    let _ = fs::remove_dir_all(&root);
    fs::create_dir_all(root.join("scripts")).unwrap();
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../scripts/leaf.py");
    fs::copy(script, root.join("scripts/leaf.py")).unwrap();
    root
}

fn multa(arguments: &[&OsStr]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_multa"))
        .args(arguments)
        .env("MULTA_KLAYOUT", "/nonexistent/klayout")
        .output()
        .unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

// ---------------------------------------------------------------- cases -----

#[test]
fn argument_that_is_not_text_gives_usage() {
    let output = multa(&[OsStr::new("build"), OsStr::from_bytes(b"multa_\xff")]);
    assert_eq!(output.status.code(), Some(2), "{}", text(&output.stderr));
    assert!(
        text(&output.stderr).starts_with("usage: multa build"),
        "{}",
        text(&output.stderr)
    );

    // a root folder may have any name
    let root = root("not_text").join(OsStr::from_bytes(b"root_\xff"));
    fs::create_dir_all(&root).unwrap();
    let output = multa(&[OsStr::new("list"), OsStr::new("--root"), root.as_os_str()]);
    assert_eq!(output.status.code(), Some(0), "{}", text(&output.stderr));
}

#[test]
fn name_outside_the_list_removes_nothing() {
    let root = root("outside_list");
    for (folder, _) in VIEWS {
        fs::create_dir_all(root.join("build").join(folder)).unwrap();
    }
    fs::create_dir_all(root.join("netlist")).unwrap();
    fs::create_dir_all(root.join("lef")).unwrap();
    let committed = [
        root.join("netlist/multa_ota.spice"),
        root.join("netlist/multa_ota.cdl"),
        root.join("lef/multa_ota.lef"),
    ];
    for path in &committed {
        fs::write(path, "committed\n").unwrap();
    }

    for name in ["../../netlist/multa_ota", "../../lef/multa_ota"] {
        let output = multa(&[
            OsStr::new("build"),
            OsStr::new(name),
            OsStr::new("--root"),
            root.as_os_str(),
        ]);
        assert_eq!(output.status.code(), Some(1), "{}", text(&output.stderr));
        assert!(
            text(&output.stderr).contains("unknown cell"),
            "{}",
            text(&output.stderr)
        );
    }
    for path in &committed {
        assert_eq!(fs::read_to_string(path).unwrap(), "committed\n", "{}", path.display());
    }
}

#[test]
fn build_all_tries_every_cell_and_leaves_no_old_view() {
    let root = root("build_all");
    let listed = multa(&[OsStr::new("list")]);
    let names: Vec<String> = text(&listed.stdout).lines().map(str::to_string).collect();
    assert!(names.len() > 1, "multa list gave {names:?}");
    let views: Vec<PathBuf> = names
        .iter()
        .flat_map(|name| {
            VIEWS
                .iter()
                .map(|(folder, extension)| root.join("build").join(folder).join(format!("{name}.{extension}")))
                .collect::<Vec<PathBuf>>()
        })
        .collect();
    for path in &views {
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(path, "old\n").unwrap();
    }

    // no leaf is cached and klayout is missing, so every primitive fails, and
    // the root has no device tables, so every block fails before its leaves
    let output = multa(&[
        OsStr::new("build"),
        OsStr::new("all"),
        OsStr::new("--root"),
        root.as_os_str(),
    ]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    for name in &names {
        let says = if BLOCKS.contains(&name.as_str()) {
            format!(
                "multa: {name}: device tables {}: no such folder; run `make tables`",
                root.join("build/tables").display()
            )
        } else {
            format!("multa: {name}: klayout binary")
        };
        assert!(stderr.contains(&says), "{name}: {stderr}");
    }
    assert!(
        stderr.contains(&format!("multa: {0} of {0} cells failed", names.len())),
        "{stderr}"
    );
    for path in &views {
        assert!(!path.exists(), "{} was left behind", path.display());
    }
}

#[test]
fn size_set_that_does_not_read_leaves_no_view() {
    let root = root("size_set");
    let view = root.join("build/spice/multa_ota.spice");
    let cases = [
        ("missing.toml", None, "missing.toml"),
        (
            "unknown.toml",
            Some("[ota]\ndriver_unit = 44\n"),
            "unknown field `driver_unit`",
        ),
        ("garbled.toml", Some("[ota\n"), "size set"),
    ];
    for (name, content, says) in cases {
        let set = root.join(name);
        if let Some(content) = content {
            fs::write(&set, content).unwrap();
        }
        fs::create_dir_all(view.parent().unwrap()).unwrap();
        fs::write(&view, "old\n").unwrap();
        let output = multa(&[
            OsStr::new("build"),
            OsStr::new("multa_ota"),
            OsStr::new("--sizes"),
            set.as_os_str(),
            OsStr::new("--root"),
            root.as_os_str(),
        ]);
        let stderr = text(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{name}: {stderr}");
        assert!(stderr.contains(says), "{name}: {stderr}");
        assert!(!view.exists(), "{name}: {} was left behind", view.display());
    }

    // only a build takes a size set
    let output = multa(&[OsStr::new("list"), OsStr::new("--sizes"), OsStr::new("set.toml")]);
    assert_eq!(output.status.code(), Some(2), "{}", text(&output.stderr));
}

#[test]
fn sizing_needs_the_tables_and_reads_the_limits_given() {
    let root = root("sizing_inputs");
    let size = |extra: &[&OsStr]| {
        let mut arguments = vec![
            OsStr::new("size"),
            OsStr::new("ota"),
            OsStr::new("--root"),
            root.as_os_str(),
        ];
        arguments.extend_from_slice(extra);
        multa(&arguments)
    };

    let output = size(&[]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("no such folder; run `make tables`"), "{stderr}");

    fs::create_dir_all(root.join("build/tables")).unwrap();
    let output = size(&[]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("signoff/afe.limits.toml"), "{stderr}");

    let garbled = root.join("garbled.limits.toml");
    fs::write(&garbled, "[[corner]\n").unwrap();
    for command in ["size", "build"] {
        let output = if command == "size" {
            size(&[OsStr::new("--limits"), garbled.as_os_str()])
        } else {
            multa(&[
                OsStr::new("build"),
                OsStr::new("multa_afe"),
                OsStr::new("--limits"),
                garbled.as_os_str(),
                OsStr::new("--root"),
                root.as_os_str(),
            ])
        };
        let stderr = text(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{command}: {stderr}");
        assert!(stderr.contains("garbled.limits.toml"), "{command}: {stderr}");
    }

    // only a build and the sizes take limits, and only multa size ota gives CSV
    for words in [["list", "--limits", "x.toml"], ["size", "bias", "--csv"]] {
        let arguments: Vec<&OsStr> = words.iter().map(OsStr::new).collect();
        let output = multa(&arguments);
        assert_eq!(output.status.code(), Some(2), "{words:?}: {}", text(&output.stderr));
    }
}

#[test]
fn symbol_of_a_cell_without_one_touches_no_file() {
    let root = root("symbol_refused");
    for (cell, says) in [
        (
            "nokit_cell",
            "multa: symbol nokit_cell: unknown cell 'nokit_cell'; only multa_ota and multa_afe have a symbol",
        ),
        (
            "prim_pair",
            "multa: symbol prim_pair: prim_pair has no symbol; only multa_ota and multa_afe have one",
        ),
        ("multa_bias", "multa: symbol multa_bias: multa_bias has no symbol"),
        ("../../netlist/multa_afe", "unknown cell '../../netlist/multa_afe'"),
    ] {
        let output = multa(&[
            OsStr::new("symbol"),
            OsStr::new(cell),
            OsStr::new("--root"),
            root.as_os_str(),
        ]);
        let stderr = text(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{cell}: {stderr}");
        assert!(stderr.contains(says), "{cell}: {stderr}");
        assert!(output.stdout.is_empty(), "{cell}: {}", text(&output.stdout));
    }
    assert!(!root.join("build").exists(), "a refused symbol made build/");

    // a symbol takes neither sizes nor limits
    for flag in ["--sizes", "--limits"] {
        let output = multa(&[
            OsStr::new("symbol"),
            OsStr::new("multa_afe"),
            OsStr::new(flag),
            OsStr::new("x.toml"),
        ]);
        assert_eq!(output.status.code(), Some(2), "{flag}: {}", text(&output.stderr));
    }
}

#[test]
fn symbol_is_written_without_tables_or_leaves() {
    let root = root("symbol_written");
    let symbols = root.join("build/symbols");
    fs::create_dir_all(&symbols).unwrap();
    fs::write(symbols.join("multa_ota.sym"), "old\n").unwrap();
    for cell in ["multa_ota", "multa_afe"] {
        let output = multa(&[
            OsStr::new("symbol"),
            OsStr::new(cell),
            OsStr::new("--root"),
            root.as_os_str(),
        ]);
        assert_eq!(output.status.code(), Some(0), "{cell}: {}", text(&output.stderr));
        let path = symbols.join(format!("{cell}.sym"));
        assert_eq!(text(&output.stdout), format!("wrote {}\n", path.display()));
        let written = fs::read_to_string(&path).unwrap();
        assert!(written.starts_with("v {xschem version="), "{cell}: {written}");
        assert!(written.contains(&format!("`multa symbol {cell}`")), "{cell}: {written}");
    }
    let names: Vec<String> = fs::read_dir(&symbols)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    assert_eq!(names.len(), 2, "{names:?}");
}
