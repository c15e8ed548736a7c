// ----------------------------------------------------------------------------
// leaf_cache.rs    leaf cache keyed by the kit, bad leaves drawn again
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use multa::build::{build_named, Options};
use multa::leaf::{LeafFactory, LeafRequest, KIT_SOURCES};
use multa::Error;

use common::{assert_no_views, options};

/// The build folder of prim_kick drawn once for every test.
fn warm_build() -> &'static Path {
    static WARM: OnceLock<PathBuf> = OnceLock::new();
    WARM.get_or_init(|| {
        let options = options("warm_kick");
        build_named("prim_kick", &options).unwrap();
        options.build
    })
}

/// Options with the leaves of prim_kick already in the cache.
fn warm(test: &str) -> Options {
    let cache = warm_build().join("leaf");
    let options = options(test);
    let leaves = options.build.join("leaf");
    fs::create_dir_all(&leaves).unwrap();
    for path in leaf_files(&cache) {
        fs::copy(&path, leaves.join(path.file_name().unwrap())).unwrap();
    }
    options
}

fn leaf_files(folder: &Path) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "gds"))
        .collect();
    files.sort();
    files
}

// ---------------------------------------------------------------- kit -------

#[test]
fn kit_sources_are_part_of_the_key() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fake_kit");
    let _ = fs::remove_dir_all(&folder);
    for source in KIT_SOURCES {
        fs::create_dir_all(folder.join(source).join("ihp")).unwrap();
        fs::write(folder.join(source).join("ihp/nmosHV_code.py"), "w = 1\n").unwrap();
    }
    let library = folder.join(KIT_SOURCES[0]);
    let script = common::root().join("scripts/leaf.py");
    let request = LeafRequest::sized("cmim", 10_000, 10_000);
    let name =
        || LeafFactory::new(folder.join("cache"), "klayout".into(), script.clone(), folder.clone()).leaf_name(&request);

    let first = name().unwrap();
    fs::create_dir_all(library.join("ihp/__pycache__")).unwrap();
    fs::write(library.join("ihp/__pycache__/nmosHV_code.pyc"), "byte code").unwrap();
    assert_eq!(name().unwrap(), first, "byte code changed the key");

    fs::write(library.join("ihp/nmosHV_code.py"), "w = 2\n").unwrap();
    let edited = name().unwrap();
    assert_ne!(edited, first, "an edited PCell kept the key");

    fs::write(library.join("sg13g2_tech.json"), "{}\n").unwrap();
    assert_ne!(name().unwrap(), edited, "a tech file added to the kit kept the key");

    // left with byte code alone, the folder counts as empty
    fs::remove_file(library.join("ihp/nmosHV_code.py")).unwrap();
    fs::remove_file(library.join("sg13g2_tech.json")).unwrap();
    let error = name().unwrap_err();
    assert!(matches!(error, Error::Kit { .. }), "{error}");
    assert!(
        error
            .to_string()
            .starts_with(&format!("kit folder {}:", library.display())),
        "{error}"
    );

    fs::remove_dir_all(&library).unwrap();
    let error = name().unwrap_err();
    assert!(
        error
            .to_string()
            .starts_with(&format!("kit folder {}:", library.display())),
        "{error}"
    );
}

#[test]
fn empty_kit_is_refused_with_a_warm_cache() {
    let mut options = warm("empty_kit");
    let pdk_root = options.build.join("empty_pdk");
    fs::create_dir_all(&pdk_root).unwrap();
    options.kit_klayout = pdk_root.join("ihp-sg13g2/libs.tech/klayout");

    let error = build_named("prim_kick", &options).unwrap_err();
    let folder = options.kit_klayout.join(KIT_SOURCES[0]);
    assert!(matches!(error, Error::Kit { .. }), "{error}");
    assert!(
        error
            .to_string()
            .starts_with(&format!("kit folder {}:", folder.display())),
        "{error}"
    );
    assert_no_views(&options, "prim_kick");
}

// ---------------------------------------------------------------- bad leaf --

#[test]
fn truncated_leaf_is_named_and_drawn_again() {
    let mut options = warm("truncated_leaf");
    let leaves = leaf_files(&options.build.join("leaf"));
    assert_eq!(leaves.len(), 1, "prim_kick has one leaf");
    let leaf = &leaves[0];
    let whole = fs::read(leaf).unwrap();
    fs::write(leaf, &whole[..whole.len() / 2]).unwrap();

    // without klayout the bad file is named and removed
    let klayout = options.klayout.clone();
    options.klayout = PathBuf::from("/nonexistent/klayout");
    let error = build_named("prim_kick", &options).unwrap_err();
    let text = error.to_string();
    assert!(
        text.starts_with(&format!("leaf file {}: unreadable GDS", leaf.display())),
        "{text}"
    );
    assert!(text.contains("could not be drawn again"), "{text}");
    assert!(!leaf.exists(), "the truncated leaf stayed in the cache");
    assert_no_views(&options, "prim_kick");

    // with klayout the same leaf comes back in the same run
    fs::write(leaf, &whole[..whole.len() / 2]).unwrap();
    options.klayout = klayout;
    let written = build_named("prim_kick", &options).unwrap();
    assert!(leaf.exists(), "the leaf was not drawn again");
    let gds = &written[2];
    assert_eq!(
        fs::read(gds).unwrap(),
        fs::read(warm_build().join("gds/prim_kick.gds")).unwrap(),
        "{} differs from the one built from a sound cache",
        gds.display()
    );
}
