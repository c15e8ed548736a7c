// ----------------------------------------------------------------------------
// ratio_mirror.rs    interdigitated current mirror of integer ratios
// ----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::netlist::Mos;
use crate::prim::UnitArray;

/// A diode-connected device and outputs of whole unit counts in one row or
/// two, each spread so that its centroid lies on the array's centre line.
/// In two rows the upper row is the lower one turned about the array's
/// centre, and filler units (gate on the mirror's gate, drain and source on
/// the source net) pad the rows. `sources` pairs a device's drain net with
/// its own source net, for devices whose source is not on `source`.
#[derive(Clone, Debug)]
pub struct RatioMirror {
    pub name: String,
    pub unit: Mos,
    pub diode: (String, usize),
    pub outputs: Vec<(String, usize)>,
    pub source: String,
    pub sources: Vec<(String, String)>,
    pub bulk: String,
    pub rows: usize,
}

impl RatioMirror {
    fn devices(&self) -> Vec<(String, usize)> {
        std::iter::once(self.diode.clone())
            .chain(self.outputs.iter().cloned())
            .collect()
    }

    /// Net of each unit, row by row from the bottom and left to right.
    pub fn pattern(&self) -> Result<Vec<String>> {
        let devices = self.devices();
        if devices.iter().any(|(_, count)| *count == 0) {
            return Err(Error::Description(format!(
                "RatioMirror {} has a device of no units",
                self.name
            )));
        }
        let odd: Vec<&(String, usize)> = devices.iter().filter(|(_, count)| count % 2 == 1).collect();
        match self.rows {
            1 => {
                if odd.len() > 1 {
                    return Err(Error::Description(format!(
                        "RatioMirror {}: {} and {} both have odd unit counts, so no row is symmetric for both",
                        self.name, odd[0].0, odd[1].0
                    )));
                }
                let halves: Vec<(String, usize)> =
                    devices.iter().map(|(net, count)| (net.clone(), count / 2)).collect();
                let left = interleave(halves);
                let mut row = left.clone();
                if let Some((net, _)) = odd.first() {
                    row.push(net.clone());
                }
                row.extend(left.into_iter().rev());
                Ok(row)
            }
            2 => {
                if odd.len() > 2 {
                    return Err(Error::Description(format!(
                        "RatioMirror {}: {}, {} and {} have odd unit counts, and two rows centre two at most",
                        self.name, odd[0].0, odd[1].0, odd[2].0
                    )));
                }

                // unit pairs, one unit of each pair in each row at point-image places
                let pairs: usize = devices.iter().map(|(_, count)| count / 2).sum();
                let columns = if odd.is_empty() { pairs } else { (pairs + 1) | 1 };
                let mut halves: Vec<(String, usize)> =
                    vec![(self.source.clone(), columns - pairs - usize::from(!odd.is_empty()))];
                halves.extend(devices.iter().map(|(net, count)| (net.clone(), count / 2)));
                let sequence = interleave(halves);

                // odd units, or fillers, at the centres of the two rows
                let centre = |k: usize| odd.get(k).map(|(net, _)| net.clone()).unwrap_or(self.source.clone());
                let mut lower = sequence.clone();
                if !odd.is_empty() {
                    lower.insert(columns / 2, centre(0));
                }
                let mut upper: Vec<String> = lower.iter().rev().cloned().collect();
                if !odd.is_empty() {
                    upper[columns / 2] = centre(1);
                }
                lower.extend(upper);
                Ok(lower)
            }
            rows => Err(Error::Description(format!(
                "RatioMirror {} is drawn in one row or two, not {rows}",
                self.name
            ))),
        }
    }

    /// Source net of each unit in the order of `pattern`, or nothing when
    /// every unit's source is on `source`. Fillers keep theirs on `source`.
    pub fn unit_sources(&self) -> Result<Vec<String>> {
        let devices = self.devices();
        for (k, (drain, _)) in self.sources.iter().enumerate() {
            if !devices.iter().any(|(net, _)| net == drain) {
                return Err(Error::Description(format!(
                    "RatioMirror {} gives a source net to {drain}, which is no device of it",
                    self.name
                )));
            }
            if self.sources[..k].iter().any(|(net, _)| net == drain) {
                return Err(Error::Description(format!(
                    "RatioMirror {} gives {drain} two source nets",
                    self.name
                )));
            }
        }
        let pattern = self.pattern()?;
        if self.sources.is_empty() {
            return Ok(Vec::new());
        }
        Ok(pattern
            .iter()
            .map(|drain| {
                self.sources
                    .iter()
                    .find(|(net, _)| net == drain)
                    .map_or(self.source.clone(), |(_, source)| source.clone())
            })
            .collect())
    }

    /// The row as a UnitArray, with ports diode, outputs, their own sources, source and bulk.
    pub fn array(&self) -> Result<UnitArray> {
        let sources = self.unit_sources()?;
        let drains = self.pattern()?;
        let mut ports: Vec<String> = self.devices().into_iter().map(|(net, _)| net).collect();
        for net in self
            .sources
            .iter()
            .map(|(_, source)| source)
            .chain([&self.source, &self.bulk])
        {
            if !ports.contains(net) {
                ports.push(net.clone());
            }
        }
        Ok(UnitArray {
            name: self.name.clone(),
            unit: self.unit,
            rows: self.rows,
            columns: drains.len() / self.rows,
            gate: self.diode.0.clone(),
            source: self.source.clone(),
            drains,
            sources,
            bulk: self.bulk.clone(),
            ports,
        })
    }
}

/// Units of each net in turn, largest remaining count first, ties in the given order.
fn interleave(mut remaining: Vec<(String, usize)>) -> Vec<String> {
    let mut sequence = Vec::new();
    while remaining.iter().any(|(_, count)| *count > 0) {
        let most = remaining.iter().map(|(_, count)| *count).max().unwrap();
        let index = remaining.iter().position(|(_, count)| *count == most).unwrap();
        sequence.push(remaining[index].0.clone());
        remaining[index].1 -= 1;
        let taken = remaining.remove(index);
        remaining.push(taken);
    }
    sequence
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::Primitive;

    fn mirror(counts: &[(&str, usize)]) -> RatioMirror {
        RatioMirror {
            name: "m".into(),
            unit: Mos::new("sg13_hv_pmos", 10_000, 2_000).unwrap(),
            diode: (counts[0].0.into(), counts[0].1),
            outputs: counts[1..].iter().map(|(n, c)| (n.to_string(), *c)).collect(),
            source: "VDD".into(),
            sources: Vec::new(),
            bulk: "VDD".into(),
            rows: 1,
        }
    }

    fn two_rows(counts: &[(&str, usize)]) -> RatioMirror {
        RatioMirror {
            rows: 2,
            source: "VSS".into(),
            bulk: "VSS".into(),
            ..mirror(counts)
        }
    }

    /// Centroid of a net over both rows, in column and row units.
    fn centroid2(slots: &[String], columns: usize, net: &str) -> (f64, f64) {
        let places: Vec<(f64, f64)> = slots
            .iter()
            .enumerate()
            .filter(|(_, n)| *n == net)
            .map(|(i, _)| ((i % columns) as f64, (i / columns) as f64))
            .collect();
        let count = places.len() as f64;
        (
            places.iter().map(|p| p.0).sum::<f64>() / count,
            places.iter().map(|p| p.1).sum::<f64>() / count,
        )
    }

    fn centroid(row: &[String], net: &str) -> f64 {
        let places: Vec<f64> = row
            .iter()
            .enumerate()
            .filter(|(_, n)| *n == net)
            .map(|(i, _)| i as f64)
            .collect();
        places.iter().sum::<f64>() / places.len() as f64
    }

    #[test]
    fn every_centroid_on_the_centre_line() {
        for counts in [
            vec![("D", 2), ("O1", 2), ("O2", 4)],
            vec![("D", 1), ("O1", 2), ("O2", 6)],
            vec![("D", 4), ("O1", 2)],
        ] {
            let row = mirror(&counts).pattern().unwrap();
            let middle = (row.len() as f64 - 1.0) / 2.0;
            for (net, count) in &counts {
                assert_eq!(row.iter().filter(|n| n == net).count(), *count);
                assert!((centroid(&row, net) - middle).abs() < 1e-9, "{net} in {row:?}");
            }
        }
    }

    #[test]
    fn prim_mirror_pattern() {
        let row = mirror(&[("D", 2), ("O1", 2), ("O2", 4)]).pattern().unwrap();
        assert_eq!(row, ["O2", "D", "O1", "O2", "O2", "O1", "D", "O2"]);
    }

    #[test]
    fn ota_bias_mirror_in_two_rows() {
        let slots = two_rows(&[("IBIAS", 5), ("TAIL", 10), ("OUT", 40)]).pattern().unwrap();
        assert_eq!(slots.len(), 58);
        let columns = 29;
        for (net, count) in [("IBIAS", 5), ("TAIL", 10), ("OUT", 40), ("VSS", 3)] {
            assert_eq!(slots.iter().filter(|n| *n == net).count(), count, "{net}");
            let (x, _) = centroid2(&slots, columns, net);
            assert!((x - 14.0).abs() < 1e-9, "{net} centroid at column {x}");
        }
        assert_eq!(slots[14], "IBIAS");
        assert_eq!(slots[columns + 14], "VSS");

        // every unit off the centre column has its point image in the same device
        for (index, net) in slots.iter().enumerate() {
            let image = slots.len() - 1 - index;
            if index % columns != 14 {
                assert_eq!(*net, slots[image], "slot {index}");
            }
        }
    }

    #[test]
    fn even_counts_in_two_rows_need_no_filler() {
        let slots = two_rows(&[("D", 2), ("O1", 4)]).pattern().unwrap();
        assert_eq!(slots.len(), 6);
        assert!(!slots.contains(&"VSS".to_string()), "{slots:?}");
        for net in ["D", "O1"] {
            let (x, y) = centroid2(&slots, 3, net);
            assert!((x - 1.0).abs() < 1e-9 && (y - 0.5).abs() < 1e-9, "{net} at {x}, {y}");
        }
    }

    #[test]
    fn three_odd_counts_are_refused_in_two_rows() {
        let error = two_rows(&[("ND", 3), ("IBN1", 3), ("IBN2", 3)]).pattern().unwrap_err();
        assert!(
            error.to_string().contains("ND, IBN1 and IBN2 have odd unit counts"),
            "{error}"
        );
        let slots = two_rows(&[("D", 3), ("O1", 3)]).pattern().unwrap();
        assert_eq!(slots.len(), 6);
        assert_eq!((slots[1].as_str(), slots[4].as_str()), ("D", "O1"));
    }

    #[test]
    fn three_rows_are_refused() {
        let error = RatioMirror {
            rows: 3,
            ..mirror(&[("D", 2)])
        }
        .pattern()
        .unwrap_err();
        assert!(error.to_string().contains("one row or two, not 3"), "{error}");
    }

    /// The reference's core row scaled down, O1 on its own source S1.
    fn core_row() -> RatioMirror {
        RatioMirror {
            unit: Mos::new("sg13_hv_nmos", 10_000, 1_000).unwrap(),
            source: "VSS".into(),
            sources: vec![("O1".into(), "S1".into())],
            bulk: "VSS".into(),
            ..mirror(&[("D", 2), ("O1", 4), ("O2", 1)])
        }
    }

    #[test]
    fn sources_follow_their_devices() {
        let core = core_row();
        let row = core.pattern().unwrap();
        assert_eq!(row, ["O1", "D", "O1", "O2", "O1", "D", "O1"]);
        assert_eq!(
            core.unit_sources().unwrap(),
            ["S1", "VSS", "S1", "VSS", "S1", "VSS", "S1"]
        );
        for (net, count) in [("D", 2), ("O1", 4), ("O2", 1)] {
            assert_eq!(row.iter().filter(|n| *n == net).count(), count);
            assert!((centroid(&row, net) - 3.0).abs() < 1e-9, "{net} in {row:?}");
        }

        let array = core.array().unwrap();
        assert_eq!(array.ports, ["D", "O1", "O2", "S1", "VSS"]);
        let circuit = array.circuit().unwrap();
        let units: Vec<(&str, &str, &str)> = circuit.devices[..7]
            .iter()
            .map(|d| (d.drain.as_str(), d.gate.as_str(), d.source.as_str()))
            .collect();
        for (unit, drain) in units.iter().zip(&row) {
            let source = if drain == "O1" { "S1" } else { "VSS" };
            assert_eq!(*unit, (drain.as_str(), "D", source));
        }
        assert!(circuit.devices[7..]
            .iter()
            .all(|d| d.source == "VSS" && d.drain == "VSS"));
    }

    #[test]
    fn fillers_keep_the_source_net() {
        let mirror = RatioMirror {
            sources: vec![("TAIL".into(), "ST".into())],
            ..two_rows(&[("IBIAS", 5), ("TAIL", 10), ("OUT", 40)])
        };
        let drains = mirror.pattern().unwrap();
        let sources = mirror.unit_sources().unwrap();
        assert_eq!(sources.len(), drains.len());
        for (drain, source) in drains.iter().zip(&sources) {
            let wanted = if drain == "TAIL" { "ST" } else { "VSS" };
            assert_eq!(source, wanted, "unit of {drain}");
        }
        assert_eq!(drains.iter().filter(|n| *n == "VSS").count(), 3);
    }

    #[test]
    fn source_of_no_device_is_refused() {
        let mirror = RatioMirror {
            sources: vec![("O1".into(), "S1".into()), ("O3".into(), "S3".into())],
            ..core_row()
        };
        let error = mirror.array().unwrap_err();
        assert!(
            error
                .to_string()
                .contains("gives a source net to O3, which is no device of it"),
            "{error}"
        );
        let twice = RatioMirror {
            sources: vec![("O1".into(), "S1".into()), ("O1".into(), "S2".into())],
            ..core_row()
        };
        let error = twice.array().unwrap_err();
        assert!(error.to_string().contains("gives O1 two source nets"), "{error}");
    }

    #[test]
    fn two_odd_counts_are_refused() {
        let error = mirror(&[("D", 1), ("O1", 3)]).pattern().unwrap_err();
        assert!(
            error.to_string().contains("D and O1 both have odd unit counts"),
            "{error}"
        );
    }
}
