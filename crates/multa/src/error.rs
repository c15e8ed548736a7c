// ----------------------------------------------------------------------------
// error.rs    build errors of the library
// ----------------------------------------------------------------------------

use std::fmt;
use std::path::PathBuf;

#[derive(Clone, Debug)]
pub enum Error {
    OffGrid {
        parameter: String,
        value: i64,
        grid: i64,
    },
    UnderMinimum {
        parameter: String,
        value: i64,
        minimum: i64,
        device: String,
    },
    OverMaximum {
        parameter: String,
        value: i64,
        maximum: i64,
        device: String,
    },
    UnknownDevice(String),
    UnknownCell(String),
    /// A name that `multa symbol` refuses, listed or not, with the cells that have one.
    NoSymbol {
        cell: String,
        listed: bool,
        cells: String,
    },
    Description(String),
    KlayoutMissing {
        program: PathBuf,
        cause: String,
    },
    Klayout {
        status: String,
        log: String,
    },
    Leaf {
        name: String,
        cause: String,
    },
    /// A leaf file of the cache that does not load.
    LeafFile {
        path: PathBuf,
        cause: String,
    },
    /// Leaves dropped from the cache that klayout could not draw again.
    LeafRedraw {
        dropped: Vec<Error>,
        cause: Box<Error>,
    },
    /// A folder of the kit's PCell sources that is missing or empty.
    Kit {
        folder: PathBuf,
        cause: String,
    },
    /// Old views that could not be removed, after the error that stopped the build if any.
    StaleViews {
        views: Vec<(PathBuf, String)>,
        after: Option<Box<Error>>,
    },
    Route {
        net: String,
        cause: String,
    },
    /// A folder of device tables that is missing or does not read.
    Tables {
        folder: PathBuf,
        cause: String,
    },
    /// A limits file that does not read, or a specification that sizing refuses.
    Sizing(String),
    Io {
        path: PathBuf,
        cause: String,
    },
    Gds(String),
    Lef(String),
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn io(path: impl Into<PathBuf>, cause: impl fmt::Display) -> Self {
        Error::Io {
            path: path.into(),
            cause: cause.to_string(),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::OffGrid { parameter, value, grid } => {
                write!(f, "parameter {parameter} = {value} nm is off the {grid} nm grid")
            }
            Error::UnderMinimum {
                parameter,
                value,
                minimum,
                device,
            } => write!(
                f,
                "parameter {parameter} = {value} nm of {device} is under the kit minimum of {minimum} nm"
            ),
            Error::OverMaximum {
                parameter,
                value,
                maximum,
                device,
            } => write!(
                f,
                "parameter {parameter} = {value} nm of {device} is over the kit maximum of {maximum} nm"
            ),
            Error::UnknownDevice(name) => write!(f, "unknown device '{name}'"),
            Error::UnknownCell(name) => write!(f, "unknown cell '{name}'"),
            Error::NoSymbol { cell, listed, cells } => {
                if *listed {
                    write!(f, "{cell} has no symbol; only {cells} have one")
                } else {
                    write!(f, "unknown cell '{cell}'; only {cells} have a symbol")
                }
            }
            Error::Description(text) => write!(f, "bad description: {text}"),
            Error::KlayoutMissing { program, cause } => write!(
                f,
                "klayout binary '{}' could not be started ({cause}); set MULTA_KLAYOUT or PATH",
                program.display()
            ),
            Error::Klayout { status, log } => {
                write!(f, "klayout leaf run failed ({status}):\n{log}")
            }
            Error::Leaf { name, cause } => write!(f, "leaf {name}: {cause}"),
            Error::LeafFile { path, cause } => write!(f, "leaf file {}: {cause}", path.display()),
            Error::LeafRedraw { dropped, cause } => {
                for error in dropped {
                    writeln!(f, "{error}, removed from the cache")?;
                }
                write!(f, "the removed leaves could not be drawn again: {cause}")
            }
            Error::Kit { folder, cause } => write!(
                f,
                "kit folder {}: {cause}; set PDK_ROOT to the folder that holds ihp-sg13g2",
                folder.display()
            ),
            Error::StaleViews { views, after } => {
                if let Some(error) = after {
                    writeln!(f, "{error}")?;
                }
                let lines: Vec<String> = views
                    .iter()
                    .map(|(path, cause)| format!("old view {} could not be removed: {cause}", path.display()))
                    .collect();
                write!(f, "{}", lines.join("\n"))
            }
            Error::Route { net, cause } => write!(f, "net {net} cannot be connected: {cause}"),
            Error::Tables { folder, cause } => write!(
                f,
                "device tables {}: {cause}; run `make tables` to write them",
                folder.display()
            ),
            Error::Sizing(text) => write!(f, "sizing: {text}"),
            Error::Io { path, cause } => write!(f, "{}: {cause}", path.display()),
            Error::Gds(text) => write!(f, "GDS: {text}"),
            Error::Lef(text) => write!(f, "LEF: {text}"),
        }
    }
}

impl std::error::Error for Error {}
