// ----------------------------------------------------------------------------
// design.rs    unit counts from the limits and the device tables
// ----------------------------------------------------------------------------

use std::f64::consts::PI;

use super::allocation::Allocation;
use super::equations::{
    common_source_gain, decibels, differential_gain, dominant_pole, phase_margin as phase_margin_of, second_pole,
    slew_rate, transition_frequency,
};
use super::error::{input, Result, SizingError};
use super::sg13g2::REFERENCE_CURRENT;
use super::sizes::{BiasSizes, OtaSizes};
use super::spec::{Corner, Limits, Row};
use super::tables::{DeviceTable, Operating, Tables};
use crate::netlist::Mos;
use crate::tech::passive;

/// Load of the loop and range benches.
pub const LOAD: f64 = 2e-12;
/// Supply at which the range rows are stated.
pub const RANGE_SUPPLY: f64 = 3.3;
/// Frequency of the supply rejection rows.
pub const RIPPLE_FREQUENCY: f64 = 10e3;
/// Temperature at which the kit's passive figures hold, ngspice's TNOM.
const NOMINAL_TEMPERATURE: f64 = 27.0;
/// Drain share of the channel charge in saturation.
const DRAIN_SHARE: f64 = 0.4;
/// Fraction of a limit, or of the headroom to the rail, held in reserve.
pub const MARGIN: f64 = 0.1;

/// One predicted figure, in the unit of its row.
#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    pub corner: String,
    pub row: String,
    pub value: f64,
    pub unit: String,
}

/// Sizes that hold every predicted row, with the figures that they give.
#[derive(Clone, Debug)]
pub struct Sized {
    pub ota: OtaSizes,
    pub bias: BiasSizes,
    pub predicted: Vec<Predicted>,
    /// systematic input offset at each corner, in V, which no row reads
    pub offsets: Vec<(String, f64)>,
}

// ----------------------------------------------------------------------------
// Passives at a corner
// ----------------------------------------------------------------------------

/// rppd units of W by L in series, at the corner's res corner and temperature.
pub fn resistance(size: (i64, i64), units: usize, corner: &Corner) -> Result<f64> {
    let sheet = match corner.res.as_str() {
        "typ" => passive::RPPD_SHEET_RESISTANCE,
        "bcs" => passive::RPPD_SHEET_RESISTANCE_BCS,
        "wcs" => passive::RPPD_SHEET_RESISTANCE_WCS,
        other => return Err(input(&corner.name, "res", format!("{other} is no rppd corner"))),
    };
    let rise = corner.temp - NOMINAL_TEMPERATURE;
    let (w, l) = (size.0 as f64 * 1e-9, size.1 as f64 * 1e-9);
    let widening = passive::RPPD_SUBCIRCUIT_WIDENING + passive::RPPD_MODEL_WIDENING;
    let body = sheet * (1.0 + passive::RPPD_TC1 * rise + passive::RPPD_TC2 * rise * rise) * l / (w + widening);
    let heads = 2.0 * passive::RPPD_HEAD_RESISTANCE / w * (1.0 + passive::RPPD_HEAD_TC1 * rise);
    Ok(units as f64 * (body + heads))
}

/// cap_cmim units of W by L in parallel, at the corner's cap corner.
pub fn capacitance(size: (i64, i64), units: usize, corner: &Corner) -> Result<f64> {
    let area = match corner.cap.as_str() {
        "typ" => passive::CMIM_AREA_CAPACITANCE,
        "bcs" => passive::CMIM_AREA_CAPACITANCE_BCS,
        "wcs" => passive::CMIM_AREA_CAPACITANCE_WCS,
        other => return Err(input(&corner.name, "cap", format!("{other} is no cap_cmim corner"))),
    };
    let (w, l) = (size.0 as f64 * 1e-9, size.1 as f64 * 1e-9);
    Ok(units as f64 * (area * w * l + 2.0 * passive::CMIM_SIDE_CAPACITANCE * (w + l)))
}

// ----------------------------------------------------------------------------
// Devices
// ----------------------------------------------------------------------------

/// The fixed point of STEP from START, in V, refused if it has not settled
/// to 1 nV within 100 passes.
fn settle(parameter: &str, start: f64, mut step: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let mut value = start;
    for _ in 0..100 {
        let next = step(value)?;
        if (next - value).abs() < 1e-9 {
            return Ok(next);
        }
        value = next;
    }
    Err(SizingError::Unsettled {
        parameter: parameter.to_string(),
        value,
    })
}

/// A unit device with its table at one corner, and its width against the table's.
#[derive(Clone, Copy)]
struct Unit<'a> {
    table: &'a DeviceTable,
    scale: f64,
    name: &'static str,
}

/// Width of one table unit, in nm.
const TABLE_WIDTH: i64 = 10_000;

impl<'a> Unit<'a> {
    fn new(tables: &'a Tables, corner: &str, mos: &Mos, name: &'static str) -> Result<Unit<'a>> {
        let table = tables.device(corner, mos.kind, mos.l).map_err(|error| error.of(name))?;
        Ok(Unit {
            table,
            scale: mos.w as f64 / TABLE_WIDTH as f64,
            name,
        })
    }

    /// Figures of COUNT units in parallel.
    fn at(&self, count: usize, vgs: f64, vds: f64, vsb: f64) -> Result<Operating> {
        let unit = self.table.at(vgs, vds, vsb).map_err(|error| error.of(self.name))?;
        let times = count as f64 * self.scale;
        Ok(Operating {
            id: unit.id * times,
            gm: unit.gm * times,
            gds: unit.gds * times,
            gmb: unit.gmb * times,
            cgg: unit.cgg * times,
            cgd: unit.cgd * times,
            cdb: unit.cdb * times,
        })
    }

    /// VGS at which COUNT units carry ID.
    fn gate(&self, count: usize, id: f64, vds: f64, vsb: f64) -> Result<f64> {
        let per_unit = id / (count as f64 * self.scale);
        self.table
            .vgs_at(per_unit, vds, vsb)
            .map_err(|error| error.of(self.name))
    }

    /// VGS of COUNT units wired as a diode and carrying ID.
    fn diode(&self, count: usize, id: f64) -> Result<f64> {
        settle(&format!("VGS({})", self.name), 1.0, |vgs| {
            self.gate(count, id, vgs, 0.0)
        })
    }
}

/// Every unit device of both blocks at one corner.
struct Devices<'a> {
    core: Unit<'a>,
    mirror: Unit<'a>,
    sink: Unit<'a>,
    pair: Unit<'a>,
    load: Unit<'a>,
    driver: Unit<'a>,
    bias: Unit<'a>,
}

impl<'a> Devices<'a> {
    fn new(tables: &'a Tables, corner: &str, ota: &OtaSizes, bias: &BiasSizes) -> Result<Devices<'a>> {
        Ok(Devices {
            core: Unit::new(tables, corner, &bias.core, "MN1")?,
            mirror: Unit::new(tables, corner, &bias.mirror, "MP1")?,
            sink: Unit::new(tables, corner, &bias.sink, "MND")?,
            pair: Unit::new(tables, corner, &ota.pair, "M1")?,
            load: Unit::new(tables, corner, &ota.load, "M1E")?,
            driver: Unit::new(tables, corner, &ota.driver, "M3")?,
            bias: Unit::new(tables, corner, &ota.sink, "MB")?,
        })
    }
}

// ----------------------------------------------------------------------------
// Reference
// ----------------------------------------------------------------------------

/// The beta multiplier's settled state at one supply.
#[derive(Clone, Copy, Debug)]
struct Reference {
    /// current of MN2 and of the PMOS diode
    current: f64,
    /// VSG of the PMOS mirror
    gate: f64,
    vdd: f64,
}

/// MN2's current for a trial current I in the PMOS diode, with the copy of
/// I into MN1 at MN1's own drain voltage.
fn multiplied(devices: &Devices, bias: &BiasSizes, rs: f64, vdd: f64, current: f64) -> Result<f64> {
    let gate = devices.mirror.diode(bias.mirror_units, current)?;
    let vgs1 = settle("VGS(MN1)", 1.0, |vgs1| {
        let copied = devices.mirror.at(bias.mirror_units, gate, vdd - vgs1, 0.0)?.id;
        devices.core.diode(bias.core_units, copied)
    })?;
    let drop = current * rs;
    let vgs2 = vgs1 - drop;
    if vgs2 <= 0.0 {
        return Ok(0.0);
    }
    let vds2 = vdd - gate - drop;
    let units = bias.core_units * bias.ratio;
    Ok(devices.core.at(units, vgs2, vds2, drop)?.id)
}

/// Range of the reference current searched, in A.
const LEAST_REFERENCE: f64 = 100e-9;
const MOST_REFERENCE: f64 = 1e-3;

/// Solves VGS1 = VGS2 + I RS with the tables' currents of MN1 and MN2.
///
/// The loop gain exceeds one at low current and falls under one where the
/// drop on RS takes over, so the settled current is the first crossing of a
/// rising sweep. The zero state is not sought.
fn reference(devices: &Devices, bias: &BiasSizes, rs: f64, vdd: f64) -> Result<Reference> {
    let excess = |current: f64| -> Result<f64> { Ok(multiplied(devices, bias, rs, vdd, current)? - current) };
    let (mut low, mut high) = (LEAST_REFERENCE, LEAST_REFERENCE);
    if excess(low)? <= 0.0 {
        return Err(SizingError::NotPositive {
            parameter: "excess of the beta multiplier's loop at 0.1 uA".into(),
            value: excess(low)?,
        });
    }
    while excess(high)? > 0.0 {
        low = high;
        high *= 1.25;
        if high > MOST_REFERENCE {
            return Err(SizingError::OverLimit {
                parameter: "current of the beta multiplier".into(),
                value: high,
                limit: MOST_REFERENCE,
            });
        }
    }
    while high / low - 1.0 > 1e-9 {
        let middle = (low * high).sqrt();
        if excess(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let current = (low * high).sqrt();
    Ok(Reference {
        current,
        gate: devices.mirror.diode(bias.mirror_units, current)?,
        vdd,
    })
}

/// Current of one PMOS copy of the reference whose drain sits at VSD below VDD.
fn copy(devices: &Devices, bias: &BiasSizes, reference: &Reference, vsd: f64) -> Result<f64> {
    Ok(devices.mirror.at(bias.mirror_units, reference.gate, vsd, 0.0)?.id)
}

/// Current of a PMOS copy into an NMOS diode of COUNT units.
fn copy_into(devices: &Devices, bias: &BiasSizes, reference: &Reference, diode: &Unit, count: usize) -> Result<f64> {
    let vgs = settle(&format!("VGS({})", diode.name), 1.0, |vgs| {
        diode.diode(count, copy(devices, bias, reference, reference.vdd - vgs)?)
    })?;
    copy(devices, bias, reference, reference.vdd - vgs)
}

// ----------------------------------------------------------------------------
// OTA at its quiescent point
// ----------------------------------------------------------------------------

/// The first stage with both inputs at mid-rail.
#[derive(Clone, Copy, Debug)]
struct FirstStage {
    vdd: f64,
    ibias: f64,
    /// VGS of the bias diode MB, the gate of M0 and M4
    gate: f64,
    iss: f64,
    tail: f64,
    first: f64,
    vgs_pair: f64,
}

/// Tail, pair and load settle together. The tail's VDS starts from the
/// notes' allocation and moves with the pair's VGS at the tail current.
fn first_stage(devices: &Devices, ota: &OtaSizes, ibias: f64, vdd: f64) -> Result<FirstStage> {
    let middle = vdd / 2.0;
    let gate = devices.bias.diode(ota.bias_units, ibias)?;
    let allocation = Allocation::new(vdd, 0.0, vdd / 4.0)?;
    let mut stage = FirstStage {
        vdd,
        ibias,
        gate,
        iss: 0.0,
        tail: allocation.tail,
        first: vdd + allocation.load,
        vgs_pair: middle - allocation.tail,
    };
    stage.tail = settle("VDS(M0)", stage.tail, |tail| {
        stage.iss = devices.bias.at(ota.tail_units, gate, tail, 0.0)?.id;
        stage.first = vdd - devices.load.diode(ota.load_units, stage.iss / 2.0)?;
        stage.vgs_pair = devices
            .pair
            .gate(ota.pair_units, stage.iss / 2.0, stage.first - tail, tail)?;
        Ok(middle - stage.vgs_pair)
    })?;
    Ok(stage)
}

/// Bias and small-signal figures of the OTA with both inputs at mid-rail and
/// OUT at a given level.
#[derive(Clone, Copy, Debug)]
pub struct Quiescent {
    pub ibias: f64,
    pub iss: f64,
    pub ioq: f64,
    pub tail: f64,
    pub first: f64,
    pub second: f64,
    pub gm1: f64,
    pub gm3: f64,
    /// conductance on N2 and on OUT
    pub g1: f64,
    pub g2: f64,
    /// first-stage gain and second-stage gain
    pub a1: f64,
    pub a2: f64,
    /// capacitance from N2 and from OUT to AC ground, load included
    pub c1: f64,
    pub c2: f64,
    /// gate-drain capacitance of M3, from N2 to OUT
    pub bridge: f64,
    /// transconductance of the mirror diode and capacitance on its node N1
    pub gm_mirror: f64,
    pub c_mirror: f64,
    /// systematic input offset, OUT less INP in a buffer, in V
    pub offset: f64,
    /// transcapacitance from gate to drain beyond cgd, of the pair and of M3
    pub pair_transfer: f64,
    pub driver_transfer: f64,
}

/// The drain's share of the channel charge that the gate moves, which the
/// drain current carries on top of the cgd already on the nodes, and which
/// puts a right half-plane zero near gm over it. In saturation the drain
/// holds 0.4 of the channel charge (Ward and Dutton), and the channel part
/// of cgg is taken as cgg less twice cgd, one overlap on either side.
fn transfer(device: &Operating) -> f64 {
    (DRAIN_SHARE * (device.cgg - 2.0 * device.cgd)).max(0.0)
}

fn quiescent(devices: &Devices, ota: &OtaSizes, stage: &FirstStage, out: f64) -> Result<Quiescent> {
    let vdd = stage.vdd;

    // second stage at the OUT level, M3 carrying what M4 sinks
    let sink = devices.bias.at(ota.sink_units, stage.gate, out, 0.0)?;
    let ioq = sink.id;
    let vsg3 = devices.driver.gate(ota.driver_units, ioq, vdd - out, 0.0)?;
    let second = vdd - vsg3;
    let driver = devices.driver.at(ota.driver_units, vsg3, vdd - out, 0.0)?;

    // pair and load on the N2 side at N2's level
    let tail = stage.tail;
    let right = devices.pair.at(ota.pair_units, stage.vgs_pair, second - tail, tail)?;
    let left = devices
        .pair
        .at(ota.pair_units, stage.vgs_pair, stage.first - tail, tail)?;
    let vsg_load = vdd - stage.first;
    let mirrored = devices.load.at(ota.load_units, vsg_load, vdd - second, 0.0)?;
    let diode = devices.load.at(ota.load_units, vsg_load, vsg_load, 0.0)?;

    let a1 = differential_gain(right.gm, 1.0 / right.gds, 1.0 / mirrored.gds)?;
    let a2 = common_source_gain(driver.gm, 1.0 / driver.gds, 1.0 / sink.gds)?;

    // OUT against INP moves N2 by the difference of the driver's VSG and the load's
    let offset = (vsg_load - vsg3) / a1;

    let c1 = right.cdb + right.cgd + mirrored.cdb + mirrored.cgd + driver.cgg - driver.cgd;
    let c2 = LOAD + driver.cdb + sink.cdb + sink.cgd + left.cgg;
    let c_mirror = 2.0 * diode.cgg - mirrored.cgd + diode.cdb + left.cdb + left.cgd;

    Ok(Quiescent {
        ibias: stage.ibias,
        iss: stage.iss,
        ioq,
        tail,
        first: stage.first,
        second,
        gm1: right.gm,
        gm3: driver.gm,
        g1: right.gds + mirrored.gds,
        g2: driver.gds + sink.gds,
        a1,
        a2,
        c1,
        c2,
        bridge: driver.cgd,
        gm_mirror: diode.gm + diode.gds + left.gds,
        c_mirror,
        offset,
        pair_transfer: transfer(&right),
        driver_transfer: transfer(&driver),
    })
}

// ----------------------------------------------------------------------------
// Loop gain
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
struct Complex {
    re: f64,
    im: f64,
}

impl Complex {
    fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }

    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }

    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }

    fn div(self, other: Complex) -> Complex {
        let norm = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / norm,
            (self.im * other.re - self.re * other.im) / norm,
        )
    }

    fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
}

/// The loop of the unity-gain buffer: N2 and OUT joined by Cc in series with
/// Rz and by the gate-drain capacitance of M3, and the mirror pole on N1.
#[derive(Clone, Copy, Debug)]
pub struct Loop {
    pub point: Quiescent,
    pub cc: f64,
    pub rz: f64,
}

impl Loop {
    /// Loop gain at FREQUENCY in Hz.
    ///
    /// With the branch admittance Y = s Cc / (1 + s Rz Cc) + s Cgd3 and the
    /// mirror's share M = gm / (gm + s C) of the N1 side, the nodes give
    /// T = gm1 (1 + M) / 2 (gm3 - Y) / ((g1 + s C1 + Y)(g2 + s C2 + Y) + Y (gm3 - Y)).
    fn gain(&self, frequency: f64) -> Complex {
        let p = &self.point;
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let real = |value: f64| Complex::new(value, 0.0);
        let one = real(1.0);
        let branch = s.mul(real(self.cc)).div(one.add(s.mul(real(self.rz * self.cc))));
        let y = branch.add(s.mul(real(p.bridge)));
        let mirror = real(p.gm_mirror).div(real(p.gm_mirror).add(s.mul(real(p.c_mirror))));
        let pair = real(p.gm1).sub(s.mul(real(p.pair_transfer)));
        let drive = pair.mul(real(0.5)).mul(one.add(mirror));
        let first = real(p.g1).add(s.mul(real(p.c1))).add(y);
        let second = real(p.g2).add(s.mul(real(p.c2))).add(y);
        let across = real(p.gm3).sub(s.mul(real(p.driver_transfer))).sub(y);
        drive.mul(across).div(first.mul(second).add(y.mul(across)))
    }

    /// Unity-gain frequency in Hz and phase margin in degrees.
    ///
    /// The phase is unwrapped along a sweep from 1 Hz with 200 points a
    /// decade, and the crossing is then bisected.
    pub fn crossing(&self) -> Result<(f64, f64)> {
        let steps_per_decade = 200.0;
        let mut frequency = 1.0;
        let mut previous = self.gain(frequency);
        if previous.abs() <= 1.0 {
            return Err(SizingError::NotPositive {
                parameter: "loop gain above one at 1 Hz".into(),
                value: previous.abs(),
            });
        }
        let mut phase = previous.arg();
        while frequency < 1e12 {
            let next_frequency = frequency * 10f64.powf(1.0 / steps_per_decade);
            let next = self.gain(next_frequency);
            if next.abs() < 1.0 {
                let (mut low, mut high) = (frequency, next_frequency);
                for _ in 0..60 {
                    let middle = (low * high).sqrt();
                    if self.gain(middle).abs() > 1.0 {
                        low = middle;
                    } else {
                        high = middle;
                    }
                }
                let ugf = (low * high).sqrt();
                let turn = self.gain(ugf).div(previous).arg();
                let margin = 180.0 + (phase + turn).to_degrees();
                return Ok((ugf, margin));
            }
            phase += next.div(previous).arg();
            previous = next;
            frequency = next_frequency;
        }
        Err(SizingError::NotPositive {
            parameter: "loop gain under one below 1 THz".into(),
            value: previous.abs(),
        })
    }

    /// |T| in dB and its phase in degrees at FREQUENCY, the phase wrapped.
    pub fn response(&self, frequency: f64) -> (f64, f64) {
        let gain = self.gain(frequency);
        (decibels(gain.abs()), gain.arg().to_degrees())
    }

    /// |1 + T| at FREQUENCY, the rejection of supply ripple that the loop gives.
    pub fn rejection(&self, frequency: f64) -> f64 {
        decibels(Complex::new(1.0, 0.0).add(self.gain(frequency)).abs())
    }
}

// ----------------------------------------------------------------------------
// Output range
// ----------------------------------------------------------------------------

/// Step of the range search and its ends, as the range bench sweeps OUT.
const RANGE_STEP: f64 = 0.05;
const RANGE_LOWEST: f64 = 0.05;
const RANGE_HIGHEST: f64 = 3.25;

/// Gain in dB with OUT at LEVEL, or none where M3 would need a VSG beyond
/// its table to carry what M4 sinks, so the second stage cannot hold OUT there.
fn gain_at(devices: &Devices, ota: &OtaSizes, stage: &FirstStage, level: f64) -> Option<f64> {
    quiescent(devices, ota, stage, level)
        .ok()
        .map(|point| decibels(point.a1 * point.a2))
}

/// OUT levels below and above mid-rail where the gain falls 6 dB from its
/// mid-rail value, or the sweep's ends where it does not.
///
/// Each side steps outward by RANGE_STEP to the first level under the
/// threshold, then halves the bracket to 1 mV and interpolates in dB.
fn range(devices: &Devices, ota: &OtaSizes, stage: &FirstStage) -> Result<(f64, f64)> {
    let middle = stage.vdd / 2.0;
    let centre = quiescent(devices, ota, stage, middle)?;
    let peak = decibels(centre.a1 * centre.a2);
    let threshold = peak - 6.0;
    let edge = |direction: f64, end: f64| -> f64 {
        let mut inner = (middle, peak);
        let mut outer = None;
        while outer.is_none() {
            let level = inner.0 + direction * RANGE_STEP;
            if (level - end) * direction > 0.0 {
                return end;
            }
            match gain_at(devices, ota, stage, level) {
                Some(gain) if gain >= threshold => inner = (level, gain),
                other => outer = Some((level, other)),
            }
        }
        let mut outer = outer.unwrap_or((end, None));
        while (outer.0 - inner.0).abs() > 0.001 {
            let level = 0.5 * (inner.0 + outer.0);
            match gain_at(devices, ota, stage, level) {
                Some(gain) if gain >= threshold => inner = (level, gain),
                other => outer = (level, other),
            }
        }
        match outer.1 {
            Some(gain) => inner.0 + (inner.1 - threshold) / (inner.1 - gain) * (outer.0 - inner.0),
            None => inner.0,
        }
    };
    Ok((edge(-1.0, RANGE_LOWEST), edge(1.0, RANGE_HIGHEST)))
}

// ----------------------------------------------------------------------------
// Figures at one corner
// ----------------------------------------------------------------------------

/// Every figure that the sizing predicts at one corner, in SI units.
#[derive(Clone, Debug)]
pub struct Figures {
    pub corner: String,
    /// current of one PMOS copy of the reference into half the supply
    pub reference: f64,
    pub supply: f64,
    pub point: Quiescent,
    pub cc: f64,
    pub rz: f64,
    pub rs: f64,
    pub dc_gain: f64,
    pub ugf: f64,
    pub phase_margin: f64,
    pub rejection: f64,
    pub slew: f64,
    pub out_low: f64,
    pub out_high: f64,
    /// fT of equation 12.2 and the phase margin of equation 12.3, for comparison
    pub notes_ugf: f64,
    pub notes_phase_margin: f64,
}

/// Current of the start-up stack with its bottom held near VSS, scaled by W/L
/// from the PMOS mirror unit at full VSG and VSD.
fn stack_current(devices: &Devices, bias: &BiasSizes, vdd: f64) -> Result<f64> {
    let stack = bias.charge.w as f64 / (bias.charge.l as f64 * bias.charge_stack as f64);
    let unit = bias.mirror.w as f64 / bias.mirror.l as f64;
    Ok(devices.mirror.at(1, vdd, vdd, 0.0)?.id / devices.mirror.scale * stack / unit)
}

/// The reference and its copies at one supply, which the OTA's counts other
/// than MB leave alone.
#[derive(Clone, Copy, Debug)]
struct Biasing {
    core: Reference,
    /// one copy into half the supply, as IBP1 and IBP2 are terminated
    output: f64,
    /// the copy into MN1, into MB and into the IBN diode
    fed: f64,
    ibias: f64,
    sunk: f64,
    stack: f64,
}

fn biasing(devices: &Devices, ota: &OtaSizes, bias: &BiasSizes, rs: f64, vdd: f64) -> Result<Biasing> {
    let core = reference(devices, bias, rs, vdd)?;
    Ok(Biasing {
        core,
        output: copy(devices, bias, &core, vdd / 2.0)?,
        fed: copy_into(devices, bias, &core, &devices.core, bias.core_units)?,
        ibias: copy_into(devices, bias, &core, &devices.bias, ota.bias_units)?,
        sunk: copy_into(devices, bias, &core, &devices.sink, bias.sink_units)?,
        stack: stack_current(devices, bias, vdd)?,
    })
}

/// One corner with its tables and its biasing at the corner's supply and at
/// the range supply, for OTA counts that keep the unit devices and MB.
struct Setting<'a> {
    corner: &'a Corner,
    devices: Devices<'a>,
    rs: f64,
    loaded: Biasing,
    ranged: Biasing,
}

impl<'a> Setting<'a> {
    fn new(corner: &'a Corner, tables: &'a Tables, ota: &OtaSizes, bias: &BiasSizes) -> Result<Setting<'a>> {
        let devices = Devices::new(tables, &corner.name, ota, bias)?;
        let rs = resistance(bias.source, bias.source_units, corner)?;
        let loaded = biasing(&devices, ota, bias, rs, corner.vdd)?;
        let ranged = biasing(&devices, ota, bias, rs, RANGE_SUPPLY)?;
        Ok(Setting {
            corner,
            devices,
            rs,
            loaded,
            ranged,
        })
    }

    fn figures(&self, ota: &OtaSizes) -> Result<Figures> {
        let (devices, corner, biased) = (&self.devices, self.corner, &self.loaded);
        let cc = capacitance(ota.miller, ota.miller_units, corner)?;
        let rz = resistance(ota.nulling, ota.nulling_units, corner)?;

        // OTA as a buffer at mid-rail
        let stage = first_stage(devices, ota, biased.ibias, corner.vdd)?;
        let point = quiescent(devices, ota, &stage, corner.vdd / 2.0)?;
        let looped = Loop { point, cc, rz };
        let (ugf, phase_margin) = looped.crossing()?;

        // the notes' estimates from gm1, Cc and the two node capacitances
        let notes_ugf = transition_frequency(point.gm1, cc)?;
        let dominant = dominant_pole(notes_ugf, point.a1 * point.a2)?;
        let p2 = second_pole(point.gm3, cc, point.c1, point.c2)?;
        let notes_phase_margin = phase_margin_of(notes_ugf, dominant, p2)?;

        // every branch from VDD, the IBN outputs sinking from the termination
        let supply = biased.core.current
            + biased.fed
            + biased.ibias
            + 2.0 * biased.output
            + biased.sunk
            + point.iss
            + point.ioq
            + biased.stack;

        // range rows at their own supply
        let range_stage = first_stage(devices, ota, self.ranged.ibias, RANGE_SUPPLY)?;
        let (out_low, out_high) = range(devices, ota, &range_stage)?;

        Ok(Figures {
            corner: corner.name.clone(),
            reference: biased.output,
            supply,
            point,
            cc,
            rz,
            rs: self.rs,
            dc_gain: decibels(point.a1 * point.a2),
            ugf,
            phase_margin,
            rejection: looped.rejection(RIPPLE_FREQUENCY),
            slew: slew_rate(point.iss, cc)?,
            out_low,
            out_high,
            notes_ugf,
            notes_phase_margin,
        })
    }
}

/// Every figure that the sizing predicts for the sizes at one corner.
pub fn figures(corner: &Corner, tables: &Tables, ota: &OtaSizes, bias: &BiasSizes) -> Result<Figures> {
    Setting::new(corner, tables, ota, bias)?.figures(ota)
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

/// A figure that the sizing predicts, found by the row's figure name, with
/// the unit that its value is given in.
struct Measure {
    figure: &'static str,
    unit: &'static str,
    value: fn(&Figures) -> f64,
}

// Skip rustfmt, which would undo the columns
#[rustfmt::skip]
const MEASURES: [Measure; 11] = [
    Measure { figure: "loop.dc_gain_db",       unit: "dB",   value: |f| f.dc_gain },
    Measure { figure: "loop.ugf_mhz",          unit: "MHz",  value: |f| f.ugf * 1e-6 },
    Measure { figure: "loop.pm_deg",           unit: "deg",  value: |f| f.phase_margin },
    Measure { figure: "range.out_low_v",       unit: "V",    value: |f| f.out_low },
    Measure { figure: "range.out_high_v",      unit: "V",    value: |f| f.out_high },
    Measure { figure: "supply.idd_ua",         unit: "uA",   value: |f| f.supply * 1e6 },
    Measure { figure: "startup.iref_fast_ua",  unit: "uA",   value: |f| f.reference * 1e6 },
    Measure { figure: "startup.iref_mid_ua",   unit: "uA",   value: |f| f.reference * 1e6 },
    Measure { figure: "startup.iref_slow_ua",  unit: "uA",   value: |f| f.reference * 1e6 },
    Measure { figure: "startup.iref_held_ua",  unit: "uA",   value: |f| f.reference * 1e6 },
    Measure { figure: "psrr.vdd_10k_db",       unit: "dB",   value: |f| f.rejection },
];

fn measure(row: &Row) -> Result<Option<&'static Measure>> {
    let Some(measure) = MEASURES.iter().find(|measure| measure.figure == row.figure) else {
        return Ok(None);
    };
    if measure.unit != row.unit {
        return Err(input(
            "limits",
            &format!("spec {}.unit", row.name),
            format!("{} in place of {} for {}", row.unit, measure.unit, row.figure),
        ));
    }
    Ok(Some(measure))
}

/// The figure a row needs with its margin, and whether it is a least
/// figure. The margin is 10% of the limit, or for an output level 10% of the
/// headroom to the rail it approaches. A stretch row is held at its limit.
fn needed(row: &Row) -> (f64, bool) {
    let range = row.figure.starts_with("range.");
    match (row.min, row.max) {
        (Some(min), _) => {
            let reserve = if range {
                (RANGE_SUPPLY - min) * MARGIN
            } else {
                min.abs() * MARGIN
            };
            (min + if row.stretch { 0.0 } else { reserve }, true)
        }
        (None, Some(max)) => {
            let reserve = if range { max * MARGIN } else { max.abs() * MARGIN };
            (max - if row.stretch { 0.0 } else { reserve }, false)
        }
        (None, None) => (f64::NAN, true),
    }
}

/// The worst figure of a row over the corners, with its corner.
fn worst(values: &[(String, f64)], lower_is_worse: bool) -> (String, f64) {
    let mut worst = values[0].clone();
    for (corner, value) in &values[1..] {
        let worse = if lower_is_worse {
            *value < worst.1
        } else {
            *value > worst.1
        };
        if worse {
            worst = (corner.clone(), *value);
        }
    }
    worst
}

/// Rows of LIMITS that the sizing predicts, each with every corner's figure.
fn predict(limits: &Limits, all: &[Figures]) -> Result<Vec<Predicted>> {
    let mut predicted = Vec::new();
    for row in &limits.rows {
        let Some(measure) = measure(row)? else {
            continue;
        };
        for figures in all {
            predicted.push(Predicted {
                corner: figures.corner.clone(),
                row: row.name.clone(),
                value: (measure.value)(figures),
                unit: measure.unit.to_string(),
            });
        }
    }
    Ok(predicted)
}

/// The first row that the figures miss with its margin, as an Unmet error.
fn shortfall(limits: &Limits, all: &[Figures]) -> Result<Option<SizingError>> {
    for row in &limits.rows {
        let Some(measure) = measure(row)? else {
            continue;
        };
        let values: Vec<(String, f64)> = all
            .iter()
            .map(|figures| (figures.corner.clone(), (measure.value)(figures)))
            .collect();
        let (needed, is_min) = needed(row);
        let (corner, best) = worst(&values, is_min);
        let met = if is_min { best >= needed } else { best <= needed };
        if !met {
            return Ok(Some(SizingError::Unmet {
                parameter: row.name.clone(),
                corner,
                best,
                needed,
                unit: row.unit.clone(),
            }));
        }
    }
    Ok(None)
}

/// Figures of the sizes at every corner of LIMITS.
pub fn evaluate(limits: &Limits, tables: &Tables, ota: &OtaSizes, bias: &BiasSizes) -> Result<Vec<Figures>> {
    limits
        .corners
        .iter()
        .map(|corner| figures(corner, tables, ota, bias))
        .collect()
}

// ----------------------------------------------------------------------------
// Candidates
// ----------------------------------------------------------------------------

/// The counts that the search moves.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
struct Counts {
    driver: usize,
    sink: usize,
    tail: usize,
    miller: usize,
}

impl Counts {
    fn of(ota: &OtaSizes) -> Counts {
        Counts {
            driver: ota.driver_units,
            sink: ota.sink_units,
            tail: ota.tail_units,
            miller: ota.miller_units,
        }
    }

    fn apply(&self, ota: &OtaSizes) -> OtaSizes {
        OtaSizes {
            driver_units: self.driver,
            sink_units: self.sink,
            tail_units: self.tail,
            miller_units: self.miller,
            ..ota.clone()
        }
    }
}

/// Figures of candidate counts at every corner, each candidate worked out once.
struct Survey<'a> {
    limits: &'a Limits,
    settings: Vec<Setting<'a>>,
    ota: OtaSizes,
    seen: std::collections::HashMap<Counts, std::result::Result<Vec<Figures>, SizingError>>,
    /// highest count that a missed row may raise
    ceiling: usize,
}

impl<'a> Survey<'a> {
    fn new(limits: &'a Limits, tables: &'a Tables, ota: &OtaSizes, bias: &BiasSizes) -> Result<Survey<'a>> {
        let settings = limits
            .corners
            .iter()
            .map(|corner| Setting::new(corner, tables, ota, bias))
            .collect::<Result<Vec<_>>>()?;
        Ok(Survey {
            limits,
            settings,
            ota: ota.clone(),
            seen: Default::default(),
            ceiling: MOST_UNITS,
        })
    }

    fn figures(&mut self, counts: Counts) -> std::result::Result<Vec<Figures>, SizingError> {
        if let Some(known) = self.seen.get(&counts) {
            return known.clone();
        }
        let ota = counts.apply(&self.ota);
        let found = self
            .settings
            .iter()
            .map(|setting| setting.figures(&ota))
            .collect::<Result<Vec<_>>>();
        self.seen.insert(counts, found.clone());
        found
    }

    /// The first row that the counts miss, or none.
    fn unmet(&mut self, counts: Counts) -> Result<Option<SizingError>> {
        match self.figures(counts) {
            Ok(all) => shortfall(self.limits, &all),
            Err(error) => Ok(Some(error)),
        }
    }
}

// ----------------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------------

/// Ceiling of every searched count, which ends a search that no count satisfies.
const MOST_UNITS: usize = 200;

/// Step of the rppd length of RS, in nm.
const SOURCE_STEP: i64 = 100;

/// The count that a missed row raises, for the rows that one count serves.
fn serving(figure: &str) -> Option<fn(&mut Counts) -> &mut usize> {
    match figure {
        "loop.ugf_mhz" | "psrr.vdd_10k_db" => Some(|counts| &mut counts.tail),
        "loop.pm_deg" => Some(|counts| &mut counts.miller),
        "range.out_high_v" | "loop.dc_gain_db" => Some(|counts| &mut counts.driver),
        _ => None,
    }
}

/// Counts lowered in turn, those that draw current before those that take area.
const LOWERED: [fn(&mut Counts) -> &mut usize; 4] = [
    |counts| &mut counts.sink,
    |counts| &mut counts.tail,
    |counts| &mut counts.miller,
    |counts| &mut counts.driver,
];

impl Survey<'_> {
    /// The row missed with the best worst-corner figure of every candidate tried.
    fn best_of(&self, missed: SizingError) -> Result<SizingError> {
        let SizingError::Unmet {
            parameter,
            corner,
            best,
            needed,
            unit,
        } = missed
        else {
            return Ok(missed);
        };
        let Some(row) = self.limits.row(&parameter) else {
            return Ok(SizingError::Unmet {
                parameter,
                corner,
                best,
                needed,
                unit,
            });
        };
        let Some(measure) = measure(row)? else {
            return Ok(SizingError::Unmet {
                parameter,
                corner,
                best,
                needed,
                unit,
            });
        };
        let (_, is_min) = self::needed(row);
        let mut reached = (corner, best);
        for all in self.seen.values().flatten() {
            let values: Vec<(String, f64)> = all
                .iter()
                .map(|figures| (figures.corner.clone(), (measure.value)(figures)))
                .collect();
            let candidate = worst(&values, is_min);
            let better = if is_min {
                candidate.1 > reached.1
            } else {
                candidate.1 < reached.1
            };
            if better {
                reached = candidate;
            }
        }
        Ok(SizingError::Unmet {
            parameter,
            corner: reached.0,
            best: reached.1,
            needed,
            unit,
        })
    }

    /// The worst figure of ROW over the corners for COUNTS, or none where the
    /// counts give no figures.
    fn worst_of(&mut self, row: &Row, counts: Counts) -> Result<Option<f64>> {
        let Some(measure) = measure(row)? else {
            return Ok(None);
        };
        let (_, is_min) = needed(row);
        Ok(self.figures(counts).ok().map(|all| {
            let values: Vec<(String, f64)> = all
                .iter()
                .map(|figures| (figures.corner.clone(), (measure.value)(figures)))
                .collect();
            worst(&values, is_min).1
        }))
    }

    /// COUNTS with one count lowered by a unit, the first of LOWERED that
    /// brings the worst figure of a missed row nearer its bound, or none.
    fn relieve(&mut self, missed: &SizingError, counts: Counts) -> Result<Option<Counts>> {
        let Some(row) = self.limits.row(missed.parameter()).cloned() else {
            return Ok(None);
        };
        let (_, is_min) = needed(&row);
        let Some(now) = self.worst_of(&row, counts)? else {
            return Ok(None);
        };
        for count in LOWERED {
            let mut trial = counts;
            if *count(&mut trial) <= 1 {
                continue;
            }
            *count(&mut trial) -= 1;
            if let Some(then) = self.worst_of(&row, trial)? {
                if (is_min && then > now) || (!is_min && then < now) {
                    return Ok(Some(trial));
                }
            }
        }
        Ok(None)
    }

    /// Raises the count that serves each missed row, or lowers one for a row
    /// that no count serves (the supply current), until every row holds,
    /// then lowers each count in turn by one unit while every row still
    /// holds, until none can be lowered.
    fn search(&mut self, start: Counts) -> Result<Counts> {
        let mut counts = start;
        // a raise and a lowering may undo each other, so a count set seen before ends the climb
        let mut tried = std::collections::HashSet::from([counts]);
        while let Some(missed) = self.unmet(counts)? {
            let figure = self.limits.row(missed.parameter()).map(|row| row.figure.clone());
            let raise = figure.as_deref().and_then(serving);
            let next = match raise {
                Some(raise) if *raise(&mut counts) < self.ceiling => {
                    let mut next = counts;
                    *raise(&mut next) += 1;
                    Some(next)
                }
                Some(_) => None,
                None => self.relieve(&missed, counts)?,
            };
            match next {
                Some(next) if tried.insert(next) => counts = next,
                _ => return Err(self.best_of(missed)?),
            }
        }
        loop {
            let mut lowered = false;
            for count in LOWERED {
                loop {
                    let mut trial = counts;
                    if *count(&mut trial) <= 1 {
                        break;
                    }
                    *count(&mut trial) -= 1;
                    if self.unmet(trial)?.is_some() {
                        break;
                    }
                    counts = trial;
                    lowered = true;
                }
            }
            if !lowered {
                return Ok(counts);
            }
        }
    }
}

/// The typical corner, whose reference current sets RS.
fn typical(limits: &Limits) -> Result<&Corner> {
    limits
        .corners
        .iter()
        .find(|corner| corner.process == "tt" && corner.res == "typ")
        .ok_or_else(|| input("limits", "corner", "no corner of process tt with res typ"))
}

/// The rppd length of RS, in steps of SOURCE_STEP, whose output current at
/// the typical corner lies nearest REFERENCE_CURRENT.
fn source_length(limits: &Limits, tables: &Tables, ota: &OtaSizes, bias: &BiasSizes) -> Result<i64> {
    let corner = typical(limits)?;
    let devices = Devices::new(tables, &corner.name, ota, bias)?;
    let output = |steps: i64| -> Result<f64> {
        let rs = resistance((bias.source.0, steps * SOURCE_STEP), bias.source_units, corner)?;
        let core = reference(&devices, bias, rs, corner.vdd)?;
        copy(&devices, bias, &core, corner.vdd / 2.0)
    };

    // the current falls as RS grows, so bracket from the drawn length outward
    let drawn = (bias.source.1 / SOURCE_STEP).max(1);
    let (mut short, mut long) = (drawn, drawn);
    while output(long)? > REFERENCE_CURRENT {
        short = long;
        long = long * 5 / 4 + 1;
        if long > 10_000 {
            return Err(input(
                "sizes",
                "RS",
                "no rppd length up to 1 mm gives the reference current",
            ));
        }
    }
    while short == long || output(short)? <= REFERENCE_CURRENT {
        long = short;
        short = short * 4 / 5;
        if short < 1 {
            return Err(input(
                "sizes",
                "RS",
                "no rppd length gives as much as the reference current",
            ));
        }
    }
    while long - short > 1 {
        let middle = (short + long) / 2;
        if output(middle)? > REFERENCE_CURRENT {
            short = middle;
        } else {
            long = middle;
        }
    }
    let nearer = if output(short)? - REFERENCE_CURRENT < REFERENCE_CURRENT - output(long)? {
        short
    } else {
        long
    };
    Ok(nearer * SOURCE_STEP)
}

/// Sizes for LIMITS with the unit devices and MB of the SG13G2 sizes, RS
/// set for the reference current at the typical corner, and the smallest
/// counts of M3, M4, M0 and Cc that hold every predicted row with its margin
/// at every corner. The search starts from the SG13G2 counts.
pub fn size(limits: &Limits, tables: &Tables) -> Result<Sized> {
    let start = OtaSizes::sg13g2().map_err(|error| input("sizes", "sg13g2", error))?;
    let mut bias = BiasSizes::sg13g2().map_err(|error| input("sizes", "sg13g2", error))?;
    bias.source.1 = source_length(limits, tables, &start, &bias)?;

    let mut survey = Survey::new(limits, tables, &start, &bias)?;
    let counts = survey.search(Counts::of(&start))?;
    let ota = counts.apply(&start);
    let all = survey.figures(counts)?;
    Ok(Sized {
        predicted: predict(limits, &all)?,
        offsets: all
            .iter()
            .map(|figures| (figures.corner.clone(), figures.point.offset))
            .collect(),
        ota,
        bias,
    })
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use std::fmt::Write;

    use super::*;
    use crate::sizing::tables::DeviceTable;

    const BOLTZMANN_OVER_CHARGE: f64 = 8.617333e-5;

    // ------------------------------------------------------- test devices ---

    /// An EKV-like long-channel unit: threshold, slope factor, beta of one
    /// unit and channel-length modulation, with constant capacitances.
    struct Model {
        vt: f64,
        slope: f64,
        beta: f64,
        lambda: f64,
        cgg: f64,
        cgd: f64,
        cdb: f64,
    }

    impl Model {
        fn current(&self, temp: f64, vgs: f64, vds: f64, vsb: f64) -> f64 {
            let thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15);
            let specific = 2.0 * self.slope * self.beta * thermal * thermal;
            let pinch = (vgs + vsb - self.vt) / self.slope;
            let side = |v: f64| ((1.0 + ((pinch - v) / (2.0 * thermal)).exp()).ln()).powi(2);
            specific * (side(vsb) - side(vsb + vds)) * (1.0 + self.lambda * vds)
        }

        /// The table of this unit at one corner, in the text of the device tables.
        fn table(&self, kind: &str, length: i64, corner: &str, temp: f64) -> DeviceTable {
            let (model, process) = (format!("sg13_hv_{kind}"), corner.split('_').next().unwrap_or(corner));
            let mut text = format!(
                "# kind {kind}\n# model {model}\n# width_nm 10000\n# length_nm {length}\n# corner {corner}\n\
                 # process {process}\n# temp {temp}\nvgs vds vsb id gm gds gmb cgg cgd cdb\n"
            );
            let step = 1e-4;
            for bulk in 0..=6 {
                let vsb = 0.2 * bulk as f64;
                for drain in 0..=36 {
                    let vds = 0.1 * drain as f64;
                    for gate in 0..=72 {
                        let vgs = 0.05 * gate as f64;
                        let id = |g: f64, d: f64, b: f64| self.current(temp, g, d, b);
                        let gm = (id(vgs + step, vds, vsb) - id(vgs - step, vds, vsb)) / (2.0 * step);
                        let gds =
                            (id(vgs, vds + step, vsb) - id(vgs, (vds - step).max(0.0), vsb)) / (step + step.min(vds));
                        let gmb = (id(vgs, vds, (vsb - step).max(0.0)) - id(vgs, vds, vsb + step)).abs()
                            / (step + step.min(vsb));
                        let _ = writeln!(
                            text,
                            "{vgs:.2} {vds:.2} {vsb:.2} {:e} {:e} {:e} {:e} {:e} {:e} {:e}",
                            id(vgs, vds, vsb),
                            gm.max(1e-18),
                            gds.max(1e-18),
                            gmb.max(1e-18),
                            self.cgg,
                            self.cgd,
                            self.cdb
                        );
                    }
                }
            }
            DeviceTable::parse(&text, corner).unwrap()
        }
    }

    /// The test units at the two test corners, made once.
    fn both() -> &'static Tables {
        static TABLES: std::sync::OnceLock<Tables> = std::sync::OnceLock::new();
        TABLES.get_or_init(|| tables(&[("tt", 27.0), ("hot", 125.0)]))
    }

    /// hv-like units of 10/1 and 10/2, NMOS and PMOS, at each corner's temperature.
    fn tables(corners: &[(&str, f64)]) -> Tables {
        // Skip rustfmt, which would undo the columns
        #[rustfmt::skip]
        let models = [
            ("nmos", 1_000, Model { vt: 0.55, slope: 1.35, beta: 400e-6, lambda: 0.04, cgg: 36e-15, cgd: 4e-15, cdb: 3e-15 }),
            ("nmos", 2_000, Model { vt: 0.55, slope: 1.35, beta: 200e-6, lambda: 0.02, cgg: 66e-15, cgd: 4e-15, cdb: 3e-15 }),
            ("pmos", 1_000, Model { vt: 0.65, slope: 1.35, beta: 150e-6, lambda: 0.06, cgg: 36e-15, cgd: 4e-15, cdb: 6e-15 }),
            ("pmos", 2_000, Model { vt: 0.65, slope: 1.35, beta: 75e-6, lambda: 0.03, cgg: 66e-15, cgd: 4e-15, cdb: 6e-15 }),
        ];
        let mut all = Vec::new();
        for (corner, temp) in corners {
            for (kind, length, model) in &models {
                all.push(model.table(kind, *length, corner, *temp));
            }
        }
        Tables::from_tables(all)
    }

    const CORNERS: &str = r#"
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "hot"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "wcs"
"#;

    fn limits(rows: &str) -> Limits {
        Limits::parse(&format!("{CORNERS}\n{rows}"), "test.limits.toml").unwrap()
    }

    fn row(name: &str, figure: &str, bound: &str, value: f64, unit: &str) -> String {
        format!("[[spec]]\nname = \"{name}\"\nfigure = \"{figure}\"\n{bound} = {value}\nunit = \"{unit}\"\n\n")
    }

    fn drawn() -> (OtaSizes, BiasSizes) {
        (OtaSizes::sg13g2().unwrap(), BiasSizes::sg13g2().unwrap())
    }

    // ------------------------------------------------------------ passives ---

    #[test]
    fn passives_follow_their_corners() {
        let limits = limits(&row("ugf", "loop.ugf_mhz", "min", 8.0, "MHz"));
        let (typical, hot) = (&limits.corners[0], &limits.corners[1]);

        // ngspice .op of one rppd of 1 by 20.8 um at 10 uA: 5413.87 ohm at res_typ and 27 C,
        // 6062.26 ohm at res_wcs and 125 C
        assert!((resistance((1_000, 20_800), 1, typical).unwrap() - 5413.87).abs() < 0.05);
        assert!((resistance((1_000, 20_800), 1, hot).unwrap() - 6062.26).abs() < 0.05);

        // 1.1 x 1.5 fF/um2 x 100 um2 + 2 x 40 aF/um x 20 um = 166.6 fF at cap_wcs
        assert!((capacitance((10_000, 10_000), 10, hot).unwrap() - 1.666e-12).abs() < 1e-17);
    }

    // ---------------------------------------------------------- reference ---

    #[test]
    fn reference_closes_its_loop() {
        let tables = both();
        let limits = limits(&row("ugf", "loop.ugf_mhz", "min", 8.0, "MHz"));
        let (ota, bias) = drawn();
        let devices = Devices::new(tables, "tt", &ota, &bias).unwrap();
        let rs = 5_000.0;
        let core = reference(&devices, &bias, rs, limits.corners[0].vdd).unwrap();

        // VGS1 of MN1 at its copied current equals VGS2 + I RS of MN2 at I
        let copied = copy(&devices, &bias, &core, 3.3 - 1.0).unwrap();
        let vgs1 = devices.core.diode(bias.core_units, copied).unwrap();
        let drop = core.current * rs;
        let vds2 = 3.3 - core.gate - drop;
        let vgs2 = devices
            .core
            .gate(bias.core_units * bias.ratio, core.current, vds2, drop)
            .unwrap();
        assert!(core.current > 1e-6 && core.current < 100e-6, "{}", core.current);
        assert!((vgs1 - vgs2 - drop).abs() < 0.02, "{vgs1} against {vgs2} + {drop}");
    }

    // --------------------------------------------------------------- loop ---

    #[test]
    fn loop_of_far_second_pole_crosses_at_gm_over_cc() {
        // two poles and the right half-plane zero gm3 / Cc: with both far above, the loop
        // crosses at fT = gm1 / (2 pi Cc) with MF = 90 - atan(fT / p2) - atan(fT / z)
        let point = Quiescent {
            ibias: 10e-6,
            iss: 20e-6,
            ioq: 80e-6,
            tail: 0.8,
            first: 2.4,
            second: 2.4,
            gm1: 100e-6,
            gm3: 10e-3,
            g1: 0.5e-6,
            g2: 2e-6,
            a1: 200.0,
            a2: 5000.0,
            c1: 0.1e-12,
            c2: 2e-12,
            bridge: 0.0,
            gm_mirror: 1.0,
            c_mirror: 1e-18,
            offset: 0.0,
            pair_transfer: 0.0,
            driver_transfer: 0.0,
        };
        let looped = Loop {
            point,
            cc: 1e-12,
            rz: 0.0,
        };
        let (ugf, margin) = looped.crossing().unwrap();
        let ft = transition_frequency(100e-6, 1e-12).unwrap();
        let p2 = second_pole(10e-3, 1e-12, 0.1e-12, 2e-12).unwrap();
        assert!((ugf / ft - 1.0).abs() < 0.01, "{ugf} against {ft}");
        let zero = 10e-3 / (2.0 * PI * 1e-12);
        let expected = 90.0 - (ugf / p2).atan().to_degrees() - (ugf / zero).atan().to_degrees();
        assert!((margin - expected).abs() < 0.5, "{margin} against {expected}");

        // the zero of Rz = 1 / gm3 cancels the right half-plane zero and adds phase
        let nulled = Loop {
            rz: 1.0 / 10e-3 + 500.0,
            ..looped
        };
        assert!(nulled.crossing().unwrap().1 > margin);
    }

    // ------------------------------------------------------------- margins ---

    /// Figures of the SG13G2 counts at both test corners.
    fn figures_drawn(tables: &Tables, limits: &Limits) -> Vec<Figures> {
        let (ota, bias) = drawn();
        evaluate(limits, tables, &ota, &bias).unwrap()
    }

    #[test]
    fn margins_are_held_just_past_ten_percent() {
        let tables = both();
        let all = figures_drawn(tables, &limits(&row("ugf", "loop.ugf_mhz", "min", 8.0, "MHz")));
        let least = |value: fn(&Figures) -> f64| all.iter().map(value).fold(f64::INFINITY, f64::min);
        let most = |value: fn(&Figures) -> f64| all.iter().map(value).fold(f64::NEG_INFINITY, f64::max);

        // a min row met by 9.9% of its limit misses, by 10.1% holds
        let minimums = [
            ("dc_gain", "loop.dc_gain_db", "dB", least(|f| f.dc_gain)),
            ("ugf", "loop.ugf_mhz", "MHz", least(|f| f.ugf * 1e-6)),
            ("phase_margin", "loop.pm_deg", "deg", least(|f| f.phase_margin)),
            (
                "startup_held",
                "startup.iref_held_ua",
                "uA",
                least(|f| f.reference * 1e6),
            ),
        ];
        for (name, figure, unit, value) in minimums {
            let short = limits(&row(name, figure, "min", value / 1.099, unit));
            let missed = shortfall(&short, &all).unwrap().expect(name);
            assert_eq!(missed.parameter(), name);
            let held = limits(&row(name, figure, "min", value / 1.101, unit));
            assert!(shortfall(&held, &all).unwrap().is_none(), "{name}");
        }

        // a max row met by 9.9% of its limit misses, by 10.1% holds
        let supply = most(|f| f.supply * 1e6);
        let short = limits(&row("supply_current", "supply.idd_ua", "max", supply / 0.901, "uA"));
        assert!(shortfall(&short, &all).unwrap().is_some());
        let held = limits(&row("supply_current", "supply.idd_ua", "max", supply / 0.899, "uA"));
        assert!(shortfall(&held, &all).unwrap().is_none());

        // the range rows keep 10% of the headroom to their rail at 3.3 V
        let low = most(|f| f.out_low);
        let short = limits(&row("out_low", "range.out_low_v", "max", low / 0.901, "V"));
        assert!(shortfall(&short, &all).unwrap().is_some());
        let held = limits(&row("out_low", "range.out_low_v", "max", low / 0.899, "V"));
        assert!(shortfall(&held, &all).unwrap().is_none());

        let high = least(|f| f.out_high);
        let limit = |fraction: f64| (high - fraction * RANGE_SUPPLY) / (1.0 - fraction);
        let short = limits(&row("out_high", "range.out_high_v", "min", limit(0.099), "V"));
        assert!(shortfall(&short, &all).unwrap().is_some());
        let held = limits(&row("out_high", "range.out_high_v", "min", limit(0.101), "V"));
        assert!(shortfall(&held, &all).unwrap().is_none());
    }

    #[test]
    fn stretch_rows_keep_no_margin() {
        let tables = both();
        let all = figures_drawn(tables, &limits(&row("ugf", "loop.ugf_mhz", "min", 8.0, "MHz")));
        let rejection = all.iter().map(|f| f.rejection).fold(f64::INFINITY, f64::min);
        let stretch = |limit: f64| {
            limits(&format!(
                "{}stretch = true\n",
                row("psrr_vdd", "psrr.vdd_10k_db", "min", limit, "dB")
            ))
        };
        assert!(shortfall(&stretch(rejection - 0.01), &all).unwrap().is_none());
        assert!(shortfall(&stretch(rejection + 0.01), &all).unwrap().is_some());
    }

    #[test]
    fn worst_corner_is_found_in_either_order() {
        let pair = [("tt".to_string(), 1.0), ("hot".to_string(), 2.0)];
        let swapped = [pair[1].clone(), pair[0].clone()];
        for values in [&pair[..], &swapped[..]] {
            assert_eq!(worst(values, true), ("tt".to_string(), 1.0));
            assert_eq!(worst(values, false), ("hot".to_string(), 2.0));
        }
    }

    #[test]
    fn missed_row_names_its_worst_corner_in_either_order() {
        let tables = both();
        let limits = limits(&row("ugf", "loop.ugf_mhz", "min", 1000.0, "MHz"));
        let all = figures_drawn(tables, &limits);
        assert_ne!(all[0].ugf, all[1].ugf);
        let slowest = if all[0].ugf < all[1].ugf { &all[0] } else { &all[1] };
        let swapped = [all[1].clone(), all[0].clone()];
        for order in [&all[..], &swapped[..]] {
            let missed = shortfall(&limits, order).unwrap().unwrap();
            let SizingError::Unmet { corner, best, .. } = missed else {
                panic!("{missed}");
            };
            assert_eq!(corner, slowest.corner);
            assert!((best - slowest.ugf * 1e-6).abs() < 1e-12);
        }
    }

    #[test]
    fn row_in_another_unit_is_refused() {
        let tables = both();
        let limits = limits(&row("ugf", "loop.ugf_mhz", "min", 8000.0, "kHz"));
        let all = figures_drawn(tables, &limits);
        let error = shortfall(&limits, &all).unwrap_err();
        assert!(
            error.to_string().contains("spec ugf.unit: kHz in place of MHz"),
            "{error}"
        );
    }

    // ------------------------------------------------------------- search ---

    /// The margins of the rows of a changed specification against the
    /// predicted figures, each at its worst corner.
    fn holds(limits: &Limits, predicted: &[Predicted]) -> bool {
        limits.rows.iter().all(|row| {
            let values: Vec<(String, f64)> = predicted
                .iter()
                .filter(|figure| figure.row == row.name)
                .map(|figure| (figure.corner.clone(), figure.value))
                .collect();
            let (needed, is_min) = needed(row);
            let (_, value) = worst(&values, is_min);
            if is_min {
                value >= needed
            } else {
                value <= needed
            }
        })
    }

    #[test]
    fn tighter_rows_give_new_counts_that_hold_them() {
        let tables = both();
        let rows = |ugf: f64, high: f64| {
            [
                row("dc_gain", "loop.dc_gain_db", "min", 66.0, "dB"),
                row("ugf", "loop.ugf_mhz", "min", ugf, "MHz"),
                row("phase_margin", "loop.pm_deg", "min", 55.0, "deg"),
                row("out_high", "range.out_high_v", "min", high, "V"),
                row("supply_current", "supply.idd_ua", "max", 300.0, "uA"),
            ]
            .concat()
        };
        let loose = limits(&rows(2.0, 2.5));
        let sized = size(&loose, tables).unwrap();
        assert!(holds(&loose, &sized.predicted));
        assert_eq!(sized.predicted.len(), 5 * 2);

        // a faster loop takes more tail or less Cc, a higher output level more M3
        let worst_ugf = |predicted: &[Predicted]| {
            predicted
                .iter()
                .filter(|figure| figure.row == "ugf")
                .map(|figure| figure.value)
                .fold(f64::INFINITY, f64::min)
        };
        let faster = limits(&rows(worst_ugf(&sized.predicted) * 1.2 / 1.1, 2.5));
        let quicker = size(&faster, tables).unwrap();
        assert!(holds(&faster, &quicker.predicted));
        assert!(
            quicker.ota.tail_units > sized.ota.tail_units || quicker.ota.miller_units < sized.ota.miller_units,
            "tail {} and Cc {} against {} and {}",
            quicker.ota.tail_units,
            quicker.ota.miller_units,
            sized.ota.tail_units,
            sized.ota.miller_units
        );
    }

    #[test]
    fn supply_row_under_the_start_counts_lowers_them() {
        let tables = both();
        let rows = |supply: f64| {
            [
                row("dc_gain", "loop.dc_gain_db", "min", 40.0, "dB"),
                row("phase_margin", "loop.pm_deg", "min", 45.0, "deg"),
                row("supply_current", "supply.idd_ua", "max", supply, "uA"),
            ]
            .concat()
        };
        let (ota, mut bias) = drawn();
        let loose = limits(&rows(1e6));
        bias.source.1 = source_length(&loose, tables, &ota, &bias).unwrap();
        let mut survey = Survey::new(&loose, tables, &ota, &bias).unwrap();
        let start = survey.figures(Counts::of(&ota)).unwrap();
        let drawn_supply = start.iter().map(|f| f.supply * 1e6).fold(0.0, f64::max);

        // the bound with its margin lies 5 % under the start counts' current
        let tight = limits(&rows(drawn_supply * 0.95 / 0.9));
        let sized = size(&tight, tables).unwrap();
        assert!(holds(&tight, &sized.predicted));
        assert!(
            sized.ota.sink_units < ota.sink_units || sized.ota.tail_units < ota.tail_units,
            "M4 {} and tail {} against {} and {}",
            sized.ota.sink_units,
            sized.ota.tail_units,
            ota.sink_units,
            ota.tail_units
        );
    }

    #[test]
    fn impossible_row_fails_with_the_best_figure_reached() {
        let tables = both();

        // no count moves out_low, so the first candidate's figure is the best
        let low = limits(&row("out_low", "range.out_low_v", "max", 0.05, "V"));
        let error = size(&low, tables).unwrap_err();
        let SizingError::Unmet {
            ref parameter,
            best,
            needed,
            ..
        } = error
        else {
            panic!("{error}");
        };
        assert_eq!(parameter, "out_low");
        assert!(best > 0.1 && (needed - 0.045).abs() < 1e-12, "{error}");
        assert!(error.to_string().contains("row out_low"), "{error}");

        // the tail rises to its ceiling and the best ugf of the climb is named
        let fast = limits(&row("ugf", "loop.ugf_mhz", "min", 1000.0, "MHz"));
        let (ota, bias) = drawn();
        let mut survey = Survey::new(&fast, tables, &ota, &bias).unwrap();
        survey.ceiling = ota.tail_units + 2;
        let error = survey.search(Counts::of(&ota)).unwrap_err();
        let SizingError::Unmet { best, .. } = error else {
            panic!("{error}");
        };
        let climbed = Counts {
            tail: ota.tail_units + 2,
            ..Counts::of(&ota)
        };
        let reached = survey.figures(climbed).unwrap();
        let slowest = reached.iter().map(|f| f.ugf * 1e-6).fold(f64::INFINITY, f64::min);
        assert!((best - slowest).abs() < 1e-9, "{best} against {slowest}");
    }
}
