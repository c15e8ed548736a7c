// ----------------------------------------------------------------------------
// ratio_mirror.rs    interdigitated current mirror of integer ratios
// ----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::netlist::Mos;
use crate::prim::UnitArray;

/// A diode-connected device and outputs of whole unit counts in one row or
/// two, each spread so that its centroid lies on the array's vertical centre
/// line. Units stand in pairs at image places, mirrored about the centre line
/// in one row and turned about the array's centre in two. An odd count puts
/// one unit on the centre line, which has one place a row, or three at
/// balanced places such as -3, +1 and +2 columns in one row or -2, +1 and +1
/// over two rows, whose image places take a second odd device or fillers.
/// Filler units (gate on the mirror's gate, drain and source on the source
/// net) pad the rows. `sources` pairs a device's drain net with its own
/// source net, for devices whose source is not on `source`.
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
        if !matches!(self.rows, 1 | 2) {
            return Err(Error::Description(format!(
                "RatioMirror {} is drawn in one row or two, not {}",
                self.name, self.rows
            )));
        }

        // single units stand on the centre line, which holds one place a row
        let centres = self.rows;
        let single: Vec<&String> = devices
            .iter()
            .filter(|(_, count)| *count == 1)
            .map(|(net, _)| net)
            .collect();
        if single.len() > centres {
            return Err(Error::Description(format!(
                "RatioMirror {}: {} have one unit each, and {} at most",
                self.name,
                listed(&single),
                if centres == 1 {
                    "one row centres one unit"
                } else {
                    "two rows centre two units"
                }
            )));
        }

        // odd counts: single units first on the centre places, the others in triples of balanced places
        let mut odd: Vec<usize> = (0..devices.len()).filter(|k| devices[*k].1 == 1).collect();
        odd.extend((0..devices.len()).filter(|k| devices[*k].1 % 2 == 1 && devices[*k].1 > 1));
        let wanted = match odd.len() {
            k if k % 2 == 1 => 1,
            _ if self.rows == 2 => 2,
            _ => 0,
        };
        let on_centre = wanted.max(single.len()).min(odd.len());
        let (central, tripled) = odd.split_at(on_centre);
        let groups = tripled.len().div_ceil(2);

        // columns for the centre, the triples and the remaining unit pairs
        let taken = |k: usize| {
            if central.contains(&k) {
                1
            } else if tripled.contains(&k) {
                3
            } else {
                0
            }
        };
        let halves: Vec<(String, usize)> = devices
            .iter()
            .enumerate()
            .map(|(k, (net, count))| (net.clone(), (count - taken(k)) / 2))
            .collect();
        let pairs: usize = halves.iter().map(|(_, count)| count).sum();
        let columns = if odd.is_empty() {
            match self.rows {
                1 => 2 * pairs,
                _ => pairs,
            }
        } else {
            // outermost triple place from the centre, 6 groups less 3 in one row and 4 groups less 2 in two
            let (places, reach) = match self.rows {
                1 => (on_centre + 6 * groups + 2 * pairs, (6 * groups).saturating_sub(3)),
                _ => (
                    usize::from(on_centre > 0) + 3 * groups + pairs,
                    (4 * groups).saturating_sub(2),
                ),
            };
            places.max(2 * reach + 1) | 1
        };
        let mut grid: Vec<Option<String>> = vec![None; self.rows * columns];
        let middle = columns / 2;
        let slot = |row: usize, column: usize| row * columns + column;
        let image = |s: usize| {
            let (row, column) = (s / columns, s % columns);
            slot(self.rows - 1 - row, columns - 1 - column)
        };

        for (place, k) in central.iter().enumerate() {
            grid[slot(place, middle)] = Some(devices[*k].0.clone());
        }
        for (group, members) in tripled.chunks(2).enumerate() {
            let places = match self.rows {
                1 => {
                    let (near, far) = (3 * group + 1, 3 * group + 2);
                    [
                        slot(0, middle - near - far),
                        slot(0, middle + near),
                        slot(0, middle + far),
                    ]
                }
                _ => {
                    let a = 2 * group + 1;
                    [slot(0, middle - 2 * a), slot(0, middle + a), slot(1, middle + a)]
                }
            };
            let partner = members.get(1).map_or(self.source.clone(), |k| devices[*k].0.clone());
            for place in places {
                grid[place] = Some(devices[members[0]].0.clone());
                grid[image(place)] = Some(partner.clone());
            }
        }

        // unit pairs at image places, largest remaining count first, fillers on the source net
        let firsts: Vec<usize> = (0..columns)
            .map(|column| slot(0, column))
            .filter(|s| grid[*s].is_none() && *s < image(*s))
            .collect();
        let mut sequence = vec![(self.source.clone(), firsts.len() - pairs)];
        sequence.extend(halves);
        for (s, net) in firsts.iter().zip(interleave(sequence)) {
            grid[*s] = Some(net.clone());
            grid[image(*s)] = Some(net);
        }
        Ok(grid
            .into_iter()
            .map(|net| net.unwrap_or_else(|| self.source.clone()))
            .collect())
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

/// Names as "A", "A and B" or "A, B and C".
fn listed(names: &[&String]) -> String {
    match names {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!(
            "{} and {last}",
            rest.iter().map(|n| n.as_str()).collect::<Vec<_>>().join(", ")
        ),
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
    fn three_odd_counts_centre_in_two_rows() {
        let slots = two_rows(&[("ND", 3), ("IBN1", 3), ("IBN2", 3)]).pattern().unwrap();
        assert_eq!(
            slots,
            ["IBN1", "IBN2", "ND", "IBN1", "ND", "ND", "IBN2", "VSS", "IBN1", "IBN2"]
        );
        for net in ["ND", "IBN1", "IBN2"] {
            let (x, _) = centroid2(&slots, 5, net);
            assert!((x - 2.0).abs() < 1e-9, "{net} centroid at column {x}");
        }

        let slots = two_rows(&[("D", 3), ("O1", 3)]).pattern().unwrap();
        assert_eq!(slots.len(), 6);
        assert_eq!((slots[1].as_str(), slots[4].as_str()), ("D", "O1"));
    }

    #[test]
    fn single_units_beyond_the_centre_places_are_refused() {
        let error = two_rows(&[("D", 1), ("O1", 1), ("O2", 1), ("O3", 2)])
            .pattern()
            .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("D, O1 and O2 have one unit each, and two rows centre two units at most"),
            "{error}"
        );
        let error = mirror(&[("D", 1), ("O1", 1)]).pattern().unwrap_err();
        assert!(
            error
                .to_string()
                .contains("D and O1 have one unit each, and one row centres one unit at most"),
            "{error}"
        );
        assert!(two_rows(&[("D", 1), ("O1", 1), ("O2", 3)]).pattern().is_ok());
    }

    /// Every count set of up to four devices of 1 to 7 units in one row and two is
    /// drawn with every centroid on the centre line, or refused for its single units.
    #[test]
    fn every_count_set_is_centred_or_refused_for_its_single_units() {
        let names = ["D", "O1", "O2", "O3"];
        let mut sets: Vec<Vec<usize>> = vec![Vec::new()];
        for _ in 0..names.len() {
            let longer: Vec<Vec<usize>> = sets
                .iter()
                .filter(|set| set.len() == sets.last().unwrap().len())
                .flat_map(|set| (1..=7).map(move |count| [set.clone(), vec![count]].concat()))
                .collect();
            sets.extend(longer);
        }
        for set in sets.iter().filter(|set| !set.is_empty()) {
            let counts: Vec<(&str, usize)> = names.iter().copied().zip(set.iter().copied()).collect();
            for rows in [1, 2] {
                let mirror = RatioMirror {
                    rows,
                    ..mirror(&counts)
                };
                let singles = set.iter().filter(|count| **count == 1).count();
                let slots = match mirror.pattern() {
                    Ok(slots) => slots,
                    Err(error) => {
                        assert!(singles > rows, "{counts:?} in {rows} rows: {error}");
                        continue;
                    }
                };
                assert!(singles <= rows, "{counts:?} in {rows} rows was drawn");
                assert_eq!(slots.len() % rows, 0);
                let columns = slots.len() / rows;
                for (net, count) in &counts {
                    assert_eq!(slots.iter().filter(|n| n == net).count(), *count, "{net} of {counts:?}");
                    let (x, _) = centroid2(&slots, columns, net);
                    let middle = (columns as f64 - 1.0) / 2.0;
                    assert!(
                        (x - middle).abs() < 1e-9,
                        "{net} of {counts:?} in {rows} rows: {slots:?}"
                    );
                }
                let fillers = slots.len() - set.iter().sum::<usize>();
                assert_eq!(slots.iter().filter(|n| *n == "VDD").count(), fillers);
            }
        }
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
    fn two_odd_counts_in_one_row_take_a_triple() {
        let row = mirror(&[("D", 1), ("O1", 3)]).pattern().unwrap();
        assert_eq!(row, ["O1", "VDD", "VDD", "D", "O1", "O1", "VDD"]);
        assert!((centroid(&row, "O1") - 3.0).abs() < 1e-9);
    }
}
