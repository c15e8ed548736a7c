// ----------------------------------------------------------------------------
// error.rs    refused sizing inputs
// ----------------------------------------------------------------------------

use std::fmt;

use super::level1::Channel;

/// A sizing input or intermediate value that the hand method cannot use.
/// Every variant names the parameter, with its device where there is one,
/// such as "VDS(M3)".
#[derive(Clone, Debug, PartialEq)]
pub enum SizingError {
    NotPositive {
        parameter: String,
        value: f64,
    },
    WrongSign {
        parameter: String,
        value: f64,
        channel: Channel,
    },
    BelowThreshold {
        parameter: String,
        value: f64,
        threshold: f64,
    },
    NotSaturated {
        parameter: String,
        value: f64,
        saturation: f64,
    },
    OverLimit {
        parameter: String,
        value: f64,
        limit: f64,
    },
    RoundsToZero {
        parameter: String,
        ratio: f64,
    },
    OffGrid {
        parameter: String,
        nanometres: f64,
        grid: i64,
    },
    /// A device table that cannot be read or parsed, at its file and line;
    /// line 0 stands for the whole file.
    Table {
        origin: String,
        line: usize,
        problem: String,
    },
    /// A bias or a current outside the range of a device table.
    OffTable {
        parameter: String,
        value: f64,
        low: f64,
        high: f64,
        origin: String,
    },
    /// No device table of a corner, model and length.
    NoTable {
        corner: String,
        model: String,
        length_nm: i64,
    },
    /// A file or text that cannot be used, with the field or line it fails at.
    Input {
        origin: String,
        parameter: String,
        cause: String,
    },
    /// An operating point whose iteration does not settle.
    Unsettled {
        parameter: String,
        value: f64,
    },
    /// A specification row that no unit count holds with its margin.
    Unmet {
        parameter: String,
        corner: String,
        best: f64,
        needed: f64,
        unit: String,
    },
}

pub type Result<T> = std::result::Result<T, SizingError>;

impl SizingError {
    pub fn parameter(&self) -> &str {
        match self {
            SizingError::NotPositive { parameter, .. }
            | SizingError::WrongSign { parameter, .. }
            | SizingError::BelowThreshold { parameter, .. }
            | SizingError::NotSaturated { parameter, .. }
            | SizingError::OverLimit { parameter, .. }
            | SizingError::RoundsToZero { parameter, .. }
            | SizingError::OffGrid { parameter, .. }
            | SizingError::OffTable { parameter, .. }
            | SizingError::Input { parameter, .. }
            | SizingError::Unsettled { parameter, .. }
            | SizingError::Unmet { parameter, .. } => parameter,
            SizingError::Table { origin, .. } => origin,
            SizingError::NoTable { model, .. } => model,
        }
    }

    /// The same error with the device appended to the parameter, "VDS" to "VDS(M3)".
    /// A table error names a file or a model, so it is returned unchanged.
    pub fn of(mut self, device: &str) -> Self {
        let named = format!("{}({device})", self.parameter());
        match &mut self {
            SizingError::NotPositive { parameter, .. }
            | SizingError::WrongSign { parameter, .. }
            | SizingError::BelowThreshold { parameter, .. }
            | SizingError::NotSaturated { parameter, .. }
            | SizingError::OverLimit { parameter, .. }
            | SizingError::RoundsToZero { parameter, .. }
            | SizingError::OffGrid { parameter, .. }
            | SizingError::OffTable { parameter, .. }
            | SizingError::Input { parameter, .. }
            | SizingError::Unsettled { parameter, .. }
            | SizingError::Unmet { parameter, .. } => *parameter = named,
            SizingError::Table { .. } | SizingError::NoTable { .. } => {}
        }
        self
    }
}

/// An input error of ORIGIN at PARAMETER.
pub(crate) fn input(origin: &str, parameter: &str, cause: impl fmt::Display) -> SizingError {
    SizingError::Input {
        origin: origin.to_string(),
        parameter: parameter.to_string(),
        cause: cause.to_string(),
    }
}

/// The value itself if it is finite and above zero.
pub(crate) fn positive(parameter: &str, value: f64) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(SizingError::NotPositive {
            parameter: parameter.to_string(),
            value,
        })
    }
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            SizingError::NotPositive { parameter, value } => {
                write!(f, "parameter {parameter} = {value:e} must be positive")
            }
            SizingError::WrongSign {
                parameter,
                value,
                channel,
            } => write!(
                f,
                "parameter {parameter} = {value} V has the wrong sign for a {channel}-channel device"
            ),
            SizingError::BelowThreshold {
                parameter,
                value,
                threshold,
            } => write!(
                f,
                "parameter {parameter} = {value} V does not pass the threshold of {threshold} V"
            ),
            SizingError::NotSaturated {
                parameter,
                value,
                saturation,
            } => write!(
                f,
                "parameter {parameter} = {value} V is under the saturation voltage of {saturation} V"
            ),
            SizingError::OverLimit {
                parameter,
                value,
                limit,
            } => write!(f, "parameter {parameter} = {value} V is over its limit of {limit} V"),
            SizingError::RoundsToZero { parameter, ratio } => {
                write!(f, "parameter {parameter} = {ratio} rounds to no whole multiple of L")
            }
            SizingError::OffGrid {
                parameter,
                nanometres,
                grid,
            } => write!(f, "parameter {parameter} = {nanometres} nm is off the {grid} nm grid"),
            SizingError::Table {
                origin,
                line: 0,
                problem,
            } => write!(f, "{origin}: {problem}"),
            SizingError::Table { origin, line, problem } => write!(f, "{origin}:{line}: {problem}"),
            SizingError::OffTable {
                parameter,
                value,
                low,
                high,
                origin,
            } => write!(
                f,
                "{parameter} = {value:e} lies outside {low:e} to {high:e} of {origin}"
            ),
            SizingError::NoTable {
                corner,
                model,
                length_nm,
            } => write!(
                f,
                "no device table of {model} at L = {length_nm} nm for corner {corner}"
            ),
            SizingError::Input {
                origin,
                parameter,
                cause,
            } => write!(f, "{origin}: {parameter}: {cause}"),
            SizingError::Unsettled { parameter, value } => {
                write!(f, "parameter {parameter} does not settle, last at {value} V")
            }
            SizingError::Unmet {
                parameter,
                corner,
                best,
                needed,
                unit,
            } => write!(
                f,
                "no unit count meets row {parameter}: the best figure reached is {best:.4} {unit} at {corner}, \
                 against {needed:.4} {unit} with its margin"
            ),
        }
    }
}

impl std::error::Error for SizingError {}
