// ----------------------------------------------------------------------------
// build.rs    every view of a cell from its description
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::cells::{self, Description};
use crate::error::{Error, Result};
use crate::leaf::LeafFactory;

#[derive(Clone, Debug)]
pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    pub klayout: PathBuf,
    pub kit_klayout: PathBuf,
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

pub fn build_named(name: &str, options: &Options) -> Result<Vec<PathBuf>> {
    let description = cells::description(name);
    let description = match description {
        Ok(d) => d,
        Err(e) => {
            remove_views(name, options);
            return Err(e);
        }
    };
    build(&description, options)
}

/// Writes the four views of one cell, or none of them.
pub fn build(description: &Description, options: &Options) -> Result<Vec<PathBuf>> {
    let name = description.name().to_string();
    remove_views(&name, options);
    let result = render(description, options).and_then(|views| write_views(&name, views, options));
    if result.is_err() {
        remove_views(&name, options);
    }
    result
}

fn render(description: &Description, options: &Options) -> Result<Vec<Vec<u8>>> {
    let primitive = description.primitive();
    let circuit = primitive.circuit()?;
    let factory = options.factory();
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

fn remove_views(name: &str, options: &Options) {
    for path in options.view_paths(name) {
        let _ = fs::remove_file(path.with_extension("part"));
        let _ = fs::remove_file(&path);
    }
}
