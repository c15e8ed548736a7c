// ----------------------------------------------------------------------------
// blocks.rs    connections and unit ratios of the blocks
// ----------------------------------------------------------------------------

use multa::blocks::{afe, bias, ota};
use multa::netlist::{Circuit, Device};
use multa::tech::MosKind;

fn ota_circuit() -> Circuit {
    ota::circuit(&ota::OtaSizes::sg13g2().unwrap()).unwrap()
}

fn bias_circuit() -> Circuit {
    bias::circuit(&bias::BiasSizes::sg13g2().unwrap()).unwrap()
}

// ---------------------------------------------------------------- OTA -------

/// Units of one tile of multa_ota, dummies and fillers left out.
fn active<'a>(circuit: &'a Circuit, tile: &str) -> Vec<&'a Device> {
    let prefix = format!("{tile}_M");
    circuit
        .devices
        .iter()
        .filter(|d| d.name.starts_with(&prefix) && d.drain != d.source)
        .collect()
}

fn count(devices: &[&Device], drain: &str) -> usize {
    devices.iter().filter(|d| d.drain == drain).count()
}

#[test]
fn inp_is_the_non_inverting_input() {
    let circuit = ota_circuit();
    let driver = active(&circuit, "M3");
    let driver_gate = &driver[0].gate;
    let load_diode = &active(&circuit, "LOAD")
        .iter()
        .find(|d| d.drain == d.gate)
        .unwrap()
        .drain;

    let pair = active(&circuit, "PAIR");
    let inp_side: Vec<&&Device> = pair.iter().filter(|d| d.gate == "INP").collect();
    let inn_side: Vec<&&Device> = pair.iter().filter(|d| d.gate == "INN").collect();
    assert!(inp_side.iter().all(|d| &d.drain == driver_gate));
    assert!(inn_side.iter().all(|d| &d.drain == load_diode));
    assert!(driver.iter().all(|d| d.drain == "OUT" && d.source == "VDD"));
    assert_ne!(driver_gate, load_diode);
}

#[test]
fn mirror_units_set_tail_and_sink_currents() {
    let circuit = ota_circuit();
    let mirror = active(&circuit, "BIAS");
    let (bias, tail, sink) = (count(&mirror, "IBIAS"), count(&mirror, "TAIL"), count(&mirror, "OUT"));

    // 10 uA into MB gives 20 uA of tail and 80 uA of sink
    assert_eq!((tail * 10) / bias, 20);
    assert_eq!((sink * 10) / bias, 80);
    assert!(mirror.iter().all(|d| d.gate == "IBIAS" && d.source == "VSS"));

    let pair = active(&circuit, "PAIR");
    assert_eq!(count(&pair, "N1"), count(&pair, "N2"));
    let load = active(&circuit, "LOAD");
    assert_eq!(count(&load, "N1"), count(&load, "N2"));
}

#[test]
fn miller_path_runs_from_n2_through_rz_to_cc() {
    let circuit = ota_circuit();
    let sizes = ota::OtaSizes::sg13g2().unwrap();
    let units: Vec<_> = circuit.capacitors.iter().filter(|c| c.top == "CZ").collect();
    assert_eq!(units.len(), sizes.miller_units);
    assert!(units.iter().all(|c| c.bottom == "OUT"));

    let string: Vec<_> = circuit.resistors.iter().filter(|r| r.ends[0] != r.ends[1]).collect();
    assert_eq!(string.len(), sizes.nulling_units);
    assert_eq!(string[0].ends[0], "N2");
    assert_eq!(string.last().unwrap().ends[1], "CZ");
    assert!(string.windows(2).all(|w| w[0].ends[1] == w[1].ends[0]));
}

#[test]
fn bulks_are_on_their_supply() {
    for circuit in [ota_circuit(), bias_circuit()] {
        for device in &circuit.devices {
            let supply = match device.mos.kind {
                MosKind::HvNmos => "VSS",
                _ => "VDD",
            };
            assert_eq!(device.bulk, supply, "{} of {}", device.name, circuit.name);
        }
    }
}

// ---------------------------------------------------------------- reference -

#[test]
fn reference_pair_is_one_to_k_with_the_resistor_on_k() {
    let circuit = bias_circuit();
    let core = active(&circuit, "CORE");
    let one: Vec<&&Device> = core.iter().filter(|d| d.drain == "NG").collect();
    let many: Vec<&&Device> = core.iter().filter(|d| d.drain == "PG").collect();

    assert_eq!(many.len(), 4 * one.len());
    assert!(one.iter().all(|d| d.gate == "NG" && d.source == "VSS"));
    assert!(many.iter().all(|d| d.gate == "NG" && d.source == "NS"));
    let string: Vec<_> = circuit.resistors.iter().filter(|r| r.ends[0] != r.ends[1]).collect();
    assert_eq!(string.first().unwrap().ends[0], "NS");
    assert_eq!(string.last().unwrap().ends[1], "VSS");
}

#[test]
fn start_up_charges_x_and_kicks_pg() {
    let circuit = bias_circuit();

    // a chain of six from VDD to X, every gate on VSS
    let stack = active(&circuit, "STACK");
    assert_eq!(stack.len(), 6);
    assert!(stack.iter().all(|d| d.gate == "VSS"));
    assert_eq!(stack.first().unwrap().source, "VDD");
    assert_eq!(stack.last().unwrap().drain, "X");
    assert!(stack.windows(2).all(|w| w[0].drain == w[1].source));

    // the kick pulls PG while X is high, and one core unit pulls X low
    let kick = active(&circuit, "KICK");
    assert_eq!(kick.len(), 1);
    assert_eq!(
        (kick[0].drain.as_str(), kick[0].gate.as_str(), kick[0].source.as_str()),
        ("PG", "X", "VSS")
    );
    let sense = count(&active(&circuit, "CORE"), "X");
    assert_eq!(sense, 1);
}

#[test]
fn mirror_tree_copies_the_core_one_to_one() {
    let circuit = bias_circuit();
    let tree = active(&circuit, "MIRROR");
    let diode = count(&tree, "PG");
    for output in ["NG", "IBIAS", "IBP1", "IBP2", "ND"] {
        assert_eq!(count(&tree, output), diode, "{output}");
    }
    let sink = active(&circuit, "IBN");
    let diode = count(&sink, "ND");
    assert_eq!(count(&sink, "IBN1"), diode);
    assert_eq!(count(&sink, "IBN2"), diode);
}

// ---------------------------------------------------------------- top -------

#[test]
fn top_calls_match_the_block_ports() {
    let top = afe::circuit(&ota::OtaSizes::sg13g2().unwrap(), &bias::BiasSizes::sg13g2().unwrap()).unwrap();
    let blocks = [ota_circuit(), bias_circuit()];
    assert_eq!(top.calls.len(), 2);

    for call in &top.calls {
        let block = blocks.iter().find(|b| b.name == call.cell).unwrap();
        assert_eq!(call.nets.len(), block.ports.len(), "call {}", call.name);
    }
    let ota_call = top.calls.iter().find(|c| c.cell == "multa_ota").unwrap();
    let bias_call = top.calls.iter().find(|c| c.cell == "multa_bias").unwrap();
    assert_eq!(ota_call.nets[3], bias_call.nets[0], "IBIAS joins the blocks");
}
