// ----------------------------------------------------------------------------
// netlist.rs    circuits and their SPICE and CDL writers
// ----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::geom::{check_grid, um_text};
use crate::tech::{pcell, MosKind};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Mos {
    pub kind: MosKind,
    pub w: i64,
    pub l: i64,
    pub ng: u32,
}

impl Mos {
    pub fn new(model: &str, w: i64, l: i64) -> Result<Mos> {
        let kind = MosKind::from_model(model).ok_or_else(|| Error::UnknownDevice(model.to_string()))?;
        let mos = Mos { kind, w, l, ng: 1 };
        mos.validate()?;
        Ok(mos)
    }

    pub fn validate(&self) -> Result<()> {
        let device = self.kind.model().to_string();
        let limits = self.kind.limits();
        for (parameter, value, minimum, maximum) in [
            ("w", self.w, limits.min_w, limits.max_w),
            ("l", self.l, limits.min_l, limits.max_l),
        ] {
            check_size(&device, parameter, value, minimum, Some(maximum))?;
        }
        if self.ng == 0 {
            return Err(Error::Description(format!("{device} needs at least one gate finger")));
        }
        Ok(())
    }
}

/// A size on the grid, at least the kit's minimum and at most any maximum.
fn check_size(device: &str, parameter: &str, value: i64, minimum: i64, maximum: Option<i64>) -> Result<()> {
    check_grid(parameter, value)?;
    if value < minimum {
        return Err(Error::UnderMinimum {
            parameter: parameter.into(),
            value,
            minimum,
            device: device.into(),
        });
    }
    match maximum {
        Some(maximum) if value > maximum => Err(Error::OverMaximum {
            parameter: parameter.into(),
            value,
            maximum,
            device: device.into(),
        }),
        _ => Ok(()),
    }
}

/// One device with its terminal nets in the kit's order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub mos: Mos,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

/// A cap_cmim MIM capacitor, top plate first.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub top: String,
    pub bottom: String,
}

/// An rppd poly resistor with its substrate terminal.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub name: String,
    pub w: i64,
    pub l: i64,
    pub ends: [String; 2],
    pub bulk: String,
}

impl Capacitor {
    pub fn validate(&self) -> Result<()> {
        for (parameter, value) in [("w", self.w), ("l", self.l)] {
            check_size("cap_cmim", parameter, value, pcell::CMIM_MIN_LW, None)?;
        }
        Ok(())
    }
}

impl Resistor {
    pub fn validate(&self) -> Result<()> {
        for (parameter, value, minimum) in [("w", self.w, pcell::RPPD_MIN_W), ("l", self.l, pcell::RPPD_MIN_L)] {
            check_size("rppd", parameter, value, minimum, None)?;
        }
        Ok(())
    }
}

/// A call of another of the project's subcircuits, nets in its port order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Call {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    pub resistors: Vec<Resistor>,
    pub calls: Vec<Call>,
}

/// Owned copies of a list of net names.
pub fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

impl Circuit {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Circuit {
            name: name.to_string(),
            ports: names(ports),
            ..Default::default()
        }
    }

    pub fn add(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// SPICE view with the kit devices as subcircuit calls, for ngspice and signoff.
    pub fn spice(&self) -> String {
        self.elements(&SPICE) + &format!(".ends {}\n", self.name)
    }

    /// CDL view with element lines in the naming of the kit's KLayout LVS deck.
    pub fn cdl(&self) -> String {
        self.elements(&CDL) + ".ENDS\n"
    }

    fn elements(&self, form: &Form) -> String {
        let mut text = String::new();
        text.push_str(&generated_line("*", &self.name));
        text.push_str(&format!("{} {} {}\n", form.subckt, self.name, self.ports.join(" ")));
        let (w, l) = form.mos_sizes;
        for device in &self.devices {
            let mos = &device.mos;
            text.push_str(&format!(
                "{}{} {} {} {} {} {} {w}={} {l}={} ng={}\n",
                form.mos,
                device.name,
                device.drain,
                device.gate,
                device.source,
                device.bulk,
                mos.kind.model(),
                um_text(mos.w),
                um_text(mos.l),
                mos.ng
            ));
        }
        for c in &self.capacitors {
            text.push_str(&format!(
                "{}{} {} {} cap_cmim w={} l={}\n",
                form.capacitor,
                c.name,
                c.top,
                c.bottom,
                um_text(c.w),
                um_text(c.l)
            ));
        }
        for r in &self.resistors {
            text.push_str(&format!(
                "{}{} {} {} {} rppd w={} l={}\n",
                form.resistor,
                r.name,
                r.ends[0],
                r.ends[1],
                r.bulk,
                um_text(r.w),
                um_text(r.l)
            ));
        }
        for call in &self.calls {
            text.push_str(&format!("X{} {} {}\n", call.name, call.nets.join(" "), call.cell));
        }
        text
    }
}

/// Element letters and MOS size keys of one netlist form.
struct Form {
    subckt: &'static str,
    mos: char,
    mos_sizes: (&'static str, &'static str),
    capacitor: char,
    resistor: char,
}

#[rustfmt::skip]
const SPICE: Form = Form { subckt: ".subckt", mos: 'X', mos_sizes: ("w", "l"), capacitor: 'X', resistor: 'X' };
#[rustfmt::skip]
const CDL:   Form = Form { subckt: ".SUBCKT", mos: 'M', mos_sizes: ("W", "L"), capacitor: 'C', resistor: 'R' };

/// First line of every view: the command that made it and the one that commits it.
pub fn generated_line(comment: &str, cell: &str) -> String {
    format!("{comment} generated by `multa build {cell}` and copied by `make views`, not edited by hand\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn one_device() -> Circuit {
        let mut circuit = Circuit::new("pair", &["D", "G", "S", "VSS"]);
        let mos = Mos::new("sg13_hv_nmos", 5000, 1000).unwrap();
        circuit.add(Device {
            name: "M1".into(),
            mos,
            drain: "D".into(),
            gate: "G".into(),
            source: "S".into(),
            bulk: "VSS".into(),
        });
        circuit
    }

    #[test]
    fn spice_calls_kit_subcircuit() {
        let text = one_device().spice();
        assert!(text.contains(".subckt pair D G S VSS\n"), "{text}");
        assert!(text.contains("XM1 D G S VSS sg13_hv_nmos w=5u l=1u ng=1\n"), "{text}");
        assert!(!text.contains(" m="), "{text}");
    }

    #[test]
    fn cdl_writes_element_lines() {
        let text = one_device().cdl();
        assert!(text.contains("MM1 D G S VSS sg13_hv_nmos W=5u L=1u ng=1\n"), "{text}");
    }

    #[test]
    fn sizes_are_checked() {
        assert!(matches!(
            Mos::new("sg13_hv_nmos", 5003, 1000),
            Err(Error::OffGrid { .. })
        ));
        assert!(matches!(
            Mos::new("sg13_hv_nmos", 5000, 300),
            Err(Error::UnderMinimum { .. })
        ));
        assert!(matches!(
            Mos::new("sg13_hv_nmos", 20000, 1000),
            Err(Error::OverMaximum { .. })
        ));
        assert!(matches!(
            Mos::new("nokit_nmos", 5000, 1000),
            Err(Error::UnknownDevice(_))
        ));
    }
}
