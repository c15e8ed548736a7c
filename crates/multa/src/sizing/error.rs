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
    /// A file or folder that the sizing reads, with what is wrong in it.
    Input {
        origin: String,
        cause: String,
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
            | SizingError::OffGrid { parameter, .. } => parameter,
            SizingError::Input { origin, .. } => origin,
        }
    }

    /// The same error with the device appended to the parameter, "VDS" to "VDS(M3)".
    pub fn of(mut self, device: &str) -> Self {
        let named = format!("{}({device})", self.parameter());
        match &mut self {
            SizingError::NotPositive { parameter, .. }
            | SizingError::WrongSign { parameter, .. }
            | SizingError::BelowThreshold { parameter, .. }
            | SizingError::NotSaturated { parameter, .. }
            | SizingError::OverLimit { parameter, .. }
            | SizingError::RoundsToZero { parameter, .. }
            | SizingError::OffGrid { parameter, .. } => *parameter = named,
            SizingError::Input { origin, .. } => *origin = named,
        }
        self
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
            SizingError::Input { origin, cause } => write!(f, "{origin}: {cause}"),
        }
    }
}

impl std::error::Error for SizingError {}
