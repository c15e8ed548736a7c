// ----------------------------------------------------------------------------
// build.rs    every view of a cell from its description
// ----------------------------------------------------------------------------

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

use crate::blocks::sizes::SizeSet;
use crate::cells::{self, Description};
use crate::error::{Error, Result};
use crate::leaf::LeafFactory;

#[derive(Clone, Debug)]
pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    pub klayout: PathBuf,
    pub kit_klayout: PathBuf,
    /// Size set of the blocks, the kit's sizes when none.
    pub sizes: Option<PathBuf>,
}

impl Options {
    /// Paths under the project root; MULTA_KLAYOUT and PDK_ROOT override the tools.
    pub fn from_env(root: &Path) -> Options {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        Options {
            root: root.to_path_buf(),
            build: root.join("build"),
            klayout: std::env::var("MULTA_KLAYOUT")
                .unwrap_or_else(|_| "klayout".into())
                .into(),
            kit_klayout: Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/klayout"),
            sizes: None,
        }
    }

    fn factory(&self) -> LeafFactory {
        LeafFactory::new(
            self.build.join("leaf"),
            self.klayout.clone(),
            self.root.join("scripts/leaf.py"),
            self.kit_klayout.clone(),
        )
    }

    /// SPICE, CDL, GDS and LEF, in that order.
    pub fn view_paths(&self, cell: &str) -> [PathBuf; 4] {
        [
            self.build.join("spice").join(format!("{cell}.spice")),
            self.build.join("cdl").join(format!("{cell}.cdl")),
            self.build.join("gds").join(format!("{cell}.gds")),
            self.build.join("lef").join(format!("{cell}.lef")),
        ]
    }
}

/// A cell of the list, by name. Any other name is refused before a file is touched.
pub fn build_named(name: &str, options: &Options) -> Result<Vec<PathBuf>> {
    build_listed(name, options, &options.factory())
}

/// Every cell of the list, each tried even after another has failed, with
/// one factory so that the kit is read once.
pub fn build_all(options: &Options) -> Vec<(&'static str, Result<Vec<PathBuf>>)> {
    let factory = options.factory();
    cells::NAMES
        .iter()
        .map(|name| (*name, build_listed(name, options, &factory)))
        .collect()
}

fn build_listed(name: &str, options: &Options, factory: &LeafFactory) -> Result<Vec<PathBuf>> {
    if !cells::NAMES.contains(&name) {
        return Err(Error::UnknownCell(name.to_string()));
    }
    let sizes = match &options.sizes {
        Some(path) => SizeSet::read(path),
        None => SizeSet::sg13g2(),
    };
    match sizes.and_then(|sizes| cells::description_sized(name, &sizes)) {
        Ok(description) => build_with(&description, options, factory),
        Err(error) => Err(with_stale(remove_views(name, options), error)),
    }
}

/// Writes the four views of one cell, or none of them.
pub fn build(description: &Description, options: &Options) -> Result<Vec<PathBuf>> {
    build_with(description, options, &options.factory())
}

fn build_with(description: &Description, options: &Options, factory: &LeafFactory) -> Result<Vec<PathBuf>> {
    let name = description.name();
    check_name(name)?;
    let stale = remove_views(name, options);
    if !stale.is_empty() {
        return Err(Error::StaleViews {
            views: stale,
            after: None,
        });
    }
    let result = render(description, factory).and_then(|views| write_views(name, views, options));
    result.map_err(|error| with_stale(remove_views(name, options), error))
}

fn with_stale(views: Vec<(PathBuf, String)>, error: Error) -> Error {
    if views.is_empty() {
        error
    } else {
        Error::StaleViews {
            views,
            after: Some(Box::new(error)),
        }
    }
}

/// A name that keeps every view inside its folder under build/.
fn check_name(name: &str) -> Result<()> {
    let mut chars = name.chars();
    let plain = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if plain {
        Ok(())
    } else {
        Err(Error::Description(format!(
            "cell name '{name}' is not made of letters, digits and underscores"
        )))
    }
}

fn render(description: &Description, factory: &LeafFactory) -> Result<Vec<Vec<u8>>> {
    let primitive = description.primitive();
    let circuit = primitive.circuit()?;
    let requests = primitive.leaf_requests();
    let leaves = factory.make(&requests)?;
    let names = requests
        .iter()
        .map(|r| factory.leaf_name(r))
        .collect::<Result<Vec<String>>>()?;
    let cell = primitive.layout(&leaves, &names)?;
    Ok(vec![
        circuit.spice().into_bytes(),
        circuit.cdl().into_bytes(),
        cell.gds_bytes(&leaves)?,
        cell.lef_text(&leaves)?.into_bytes(),
    ])
}

fn write_views(name: &str, views: Vec<Vec<u8>>, options: &Options) -> Result<Vec<PathBuf>> {
    let paths: Vec<PathBuf> = options.view_paths(name).into_iter().take(views.len()).collect();
    for (path, bytes) in paths.iter().zip(views.iter()) {
        let folder = path.parent().unwrap();
        fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
        let partial = path.with_extension("part");
        fs::write(&partial, bytes).map_err(|e| Error::io(&partial, e))?;
        fs::rename(&partial, path).map_err(|e| Error::io(path, e))?;
    }
    Ok(paths)
}

/// Removes every view of the cell and any partial one, and returns each file
/// that is still there with its cause.
fn remove_views(name: &str, options: &Options) -> Vec<(PathBuf, String)> {
    let mut views = Vec::new();
    for path in options.view_paths(name) {
        for file in [path.with_extension("part"), path] {
            match fs::remove_file(&file) {
                Err(error) if error.kind() != ErrorKind::NotFound => views.push((file, error.to_string())),
                _ => {}
            }
        }
    }
    views
}
