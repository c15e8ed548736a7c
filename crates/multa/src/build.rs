// ----------------------------------------------------------------------------
// build.rs    every view of a cell from its description
// ----------------------------------------------------------------------------

use std::cell::OnceCell;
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
    /// Limits file that the blocks are sized for.
    pub limits: PathBuf,
    /// Folder of the device tables that sizing reads.
    pub tables: PathBuf,
    /// Size set whose fields replace the sizes that sizing returns.
    pub sizes: Option<PathBuf>,
}

/// Limits file of the blocks, under the project root.
pub const LIMITS: &str = "signoff/afe.limits.toml";
/// Device tables written by `make tables`, under the project root.
pub const TABLES: &str = "build/tables";

impl Options {
    /// Paths under the project root; MULTA_KLAYOUT and PDK_ROOT override the tools.
    /// The tables stay under the root when a test moves the build folder.
    pub fn from_env(root: &Path) -> Options {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        Options {
            root: root.to_path_buf(),
            build: root.join("build"),
            klayout: std::env::var("MULTA_KLAYOUT")
                .unwrap_or_else(|_| "klayout".into())
                .into(),
            kit_klayout: Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/klayout"),
            limits: root.join(LIMITS),
            tables: root.join(TABLES),
            sizes: None,
        }
    }

    /// The sizes that the blocks draw.
    pub fn block_sizes(&self) -> Result<SizeSet> {
        cells::sizes(&self.limits, &self.tables, self.sizes.as_deref())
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

    /// The xschem symbol, which `multa symbol` writes for the cells that have one.
    pub fn symbol_path(&self, cell: &str) -> PathBuf {
        self.build.join("symbols").join(format!("{cell}.sym"))
    }
}

/// A cell of the list, by name. Any other name is refused before a file is touched.
pub fn build_named(name: &str, options: &Options) -> Result<Vec<PathBuf>> {
    build_listed(name, options, &options.factory(), &OnceCell::new())
}

/// Every cell of the list, each tried even after another has failed, with
/// one factory so that the kit is read once, and the blocks sized once.
pub fn build_all(options: &Options) -> Vec<(&'static str, Result<Vec<PathBuf>>)> {
    let factory = options.factory();
    let sizes = OnceCell::new();
    cells::NAMES
        .iter()
        .map(|name| (*name, build_listed(name, options, &factory, &sizes)))
        .collect()
}

fn build_listed(
    name: &str,
    options: &Options,
    factory: &LeafFactory,
    sizes: &OnceCell<Result<SizeSet>>,
) -> Result<Vec<PathBuf>> {
    if !cells::NAMES.contains(&name) {
        return Err(Error::UnknownCell(name.to_string()));
    }
    let description = if cells::BLOCKS.contains(&name) {
        let sizes = sizes.get_or_init(|| options.block_sizes()).clone();
        sizes.and_then(|sizes| cells::description_sized(name, &sizes))
    } else {
        cells::description(name)
    };
    match description {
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
