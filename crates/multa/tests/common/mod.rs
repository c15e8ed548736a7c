// ----------------------------------------------------------------------------
// common/mod.rs    build folders and view checks of the build tests
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use multa::build::Options;

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../..")
        .canonicalize()
        .unwrap()
}

/// Options with a build folder of the test's own, emptied first.
pub fn options(test: &str) -> Options {
    let mut options = Options::from_env(&root());
    options.build = Path::new(env!("CARGO_TARGET_TMPDIR")).join(test);
    let _ = std::fs::remove_dir_all(&options.build);
    options
}

pub fn assert_no_views(options: &Options, cell: &str) {
    for path in options.view_paths(cell) {
        assert!(!path.exists(), "{} was left behind", path.display());
        assert!(
            !path.with_extension("part").exists(),
            "partial {} was left behind",
            path.display()
        );
    }
}
