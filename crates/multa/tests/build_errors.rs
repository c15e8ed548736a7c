// ----------------------------------------------------------------------------
// build_errors.rs    failed builds name their cause and leave no view
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::PathBuf;

use multa::build::{build, build_named};
use multa::cells::{description, Description};
use multa::netlist::Mos;
use multa::prim::UnitArray;
use multa::tech::MosKind;
use multa::Error;

use common::{assert_no_views, options};

fn array(w: i64, l: i64, drains: &[&str]) -> UnitArray {
    UnitArray {
        name: "test_array".into(),
        unit: Mos {
            kind: MosKind::HvNmos,
            w,
            l,
            ng: 1,
        },
        rows: 1,
        columns: drains.len(),
        gate: "G".into(),
        source: "S".into(),
        drains: drains.iter().map(|d| d.to_string()).collect(),
        sources: Vec::new(),
        bulk: "VSS".into(),
        ports: ports(drains),
    }
}

fn ports(drains: &[&str]) -> Vec<String> {
    let mut list: Vec<String> = Vec::new();
    for net in drains.iter().chain(["G", "S", "VSS"].iter()) {
        if !list.iter().any(|p| p == net) {
            list.push(net.to_string());
        }
    }
    list
}

// ---------------------------------------------------------------- cases -----

#[test]
fn off_grid_size_is_refused() {
    let options = options("off_grid");
    let error = build(&Description::UnitArray(array(5_003, 1_000, &["D", "D"])), &options).unwrap_err();
    assert!(matches!(error, Error::OffGrid { .. }), "{error}");
    assert!(
        error.to_string().contains("parameter w = 5003 nm is off the 5 nm grid"),
        "{error}"
    );
    assert_no_views(&options, "test_array");
}

#[test]
fn size_under_kit_minimum_is_refused() {
    let options = options("under_minimum");
    let error = build(&Description::UnitArray(array(5_000, 400, &["D", "D"])), &options).unwrap_err();
    assert!(matches!(error, Error::UnderMinimum { .. }), "{error}");
    let text = error.to_string();
    assert!(
        text.contains("parameter l = 400 nm of sg13_hv_nmos is under the kit minimum of 450 nm"),
        "{text}"
    );
    assert_no_views(&options, "test_array");
}

#[test]
fn unknown_device_is_refused() {
    let error = Mos::new("nokit_nmos", 5_000, 1_000).unwrap_err();
    assert_eq!(error.to_string(), "unknown device 'nokit_nmos'");
}

#[test]
fn unknown_cell_is_refused() {
    let options = options("unknown_cell");
    let error = build_named("nokit_cell", &options).unwrap_err();
    assert_eq!(error.to_string(), "unknown cell 'nokit_cell'");
    assert_no_views(&options, "nokit_cell");
}

#[test]
fn missing_klayout_is_named() {
    let mut options = options("missing_klayout");
    options.klayout = PathBuf::from("/nonexistent/klayout");
    let error = build_named("prim_nmos_array", &options).unwrap_err();
    assert!(matches!(error, Error::KlayoutMissing { .. }), "{error}");
    assert!(
        error
            .to_string()
            .contains("klayout binary '/nonexistent/klayout' could not be started"),
        "{error}"
    );
    assert_no_views(&options, "prim_nmos_array");
}

#[test]
fn name_outside_the_list_touches_no_file() {
    // build/spice/../../netlist is the committed netlist folder of a checkout
    let mut options = options("outside_list");
    options.build = options.build.join("build");
    options.klayout = PathBuf::from("/nonexistent/klayout");
    let root = options.build.parent().unwrap().to_path_buf();
    for folder in ["spice", "cdl", "gds", "lef"] {
        fs::create_dir_all(options.build.join(folder)).unwrap();
    }
    fs::create_dir_all(root.join("netlist")).unwrap();
    fs::create_dir_all(root.join("lef")).unwrap();
    let committed = [
        root.join("netlist/multa_ota.spice"),
        root.join("netlist/multa_ota.cdl"),
        root.join("lef/multa_ota.lef"),
        root.join("netlist/test_array.spice"),
    ];
    for path in &committed {
        fs::write(path, "committed\n").unwrap();
    }

    for name in ["../../netlist/multa_ota", "../../lef/multa_ota"] {
        let error = build_named(name, &options).unwrap_err();
        assert_eq!(error.to_string(), format!("unknown cell '{name}'"));
    }
    let mut escaping = array(5_000, 1_000, &["D", "D"]);
    escaping.name = "../../netlist/test_array".into();
    let error = build(&Description::UnitArray(escaping), &options).unwrap_err();
    assert!(matches!(error, Error::Description(_)), "{error}");
    assert!(error.to_string().contains("letters, digits and underscores"), "{error}");
    for path in &committed {
        assert_eq!(fs::read_to_string(path).unwrap(), "committed\n", "{}", path.display());
    }
}

#[test]
fn old_view_that_stays_is_named() {
    // a folder in place of the view and a file in place of its folder, which root cannot remove either
    for (case, blocker) in [
        ("view_is_folder", "lef/prim_kick.lef/inside"),
        ("folder_is_file", "lef"),
    ] {
        let mut options = options(case);
        options.klayout = PathBuf::from("/nonexistent/klayout");
        for path in options.view_paths("prim_kick").iter().take(3) {
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(path, "old\n").unwrap();
        }
        let blocker = options.build.join(blocker);
        fs::create_dir_all(blocker.parent().unwrap()).unwrap();
        fs::write(&blocker, "old\n").unwrap();

        let error = build_named("prim_kick", &options).unwrap_err();
        assert!(matches!(error, Error::StaleViews { .. }), "{case}: {error}");
        let lef = options.build.join("lef/prim_kick.lef");
        assert!(
            error
                .to_string()
                .contains(&format!("old view {} could not be removed", lef.display())),
            "{case}: {error}"
        );
        for path in options.view_paths("prim_kick").iter().take(3) {
            assert!(!path.exists(), "{case}: {} was left behind", path.display());
        }
    }
}

#[test]
fn net_without_a_track_is_named() {
    // A 1 um unit has room for two Metal2 tracks, and this row needs three.
    let options = options("no_track");
    let error = build(&Description::UnitArray(array(1_000, 1_000, &["DA", "DB"])), &options).unwrap_err();
    assert!(matches!(error, Error::Route { .. }), "{error}");
    let text = error.to_string();
    assert!(text.starts_with("net DB cannot be connected"), "{text}");
    assert!(text.contains("needs 3 Metal2 tracks"), "{text}");
    assert_no_views(&options, "test_array");
}

#[test]
fn two_nets_fit_the_same_unit() {
    let options = options("two_tracks");
    assert!(build(&Description::UnitArray(array(1_000, 1_000, &["DA", "DA"])), &options).is_ok());
}

#[test]
fn failed_build_removes_older_views() {
    let options = options("stale_views");
    build_named("prim_nmos_array", &options).unwrap();
    let Description::UnitArray(mut broken) = description("prim_nmos_array").unwrap() else {
        panic!("prim_nmos_array is a UnitArray");
    };
    broken.unit.l = 400;
    assert!(build(&Description::UnitArray(broken), &options).is_err());
    assert_no_views(&options, "prim_nmos_array");
}

#[test]
fn two_builds_are_byte_identical() {
    let first = options("identical_first");
    let second = options("identical_second");
    let a = build_named("prim_nmos_array", &first).unwrap();
    let b = build_named("prim_nmos_array", &second).unwrap();
    for (x, y) in a.iter().zip(b.iter()) {
        assert_eq!(
            std::fs::read(x).unwrap(),
            std::fs::read(y).unwrap(),
            "{} differs",
            x.display()
        );
    }
}

#[test]
fn port_list_must_name_every_net() {
    let options = options("bad_ports");
    let mut broken = array(5_000, 1_000, &["D", "D"]);
    broken.ports.retain(|p| p != "S");
    let error = build(&Description::UnitArray(broken), &options).unwrap_err();
    assert!(matches!(error, Error::Description(_)), "{error}");
    assert!(error.to_string().contains("lists ports"), "{error}");
    assert_no_views(&options, "test_array");
}

#[test]
fn passive_primitives_refuse_bad_descriptions() {
    use multa::prim::{CapArray, Primitive, ResArray, ShieldedRoute};

    let cap = CapArray {
        name: "test_cap".into(),
        w: 10_000,
        l: 10_000,
        units: 6,
        top_a: "TA".into(),
        top_b: Some("TB".into()),
        bottom: "BOT".into(),
        dummy: "VSS".into(),
    };
    let error = cap.circuit().unwrap_err().to_string();
    assert!(error.contains("multiple of 4 units per group"), "{error}");
    let small = CapArray {
        units: 4,
        w: 1_000,
        ..cap
    };
    let error = small.circuit().unwrap_err().to_string();
    assert!(error.contains("under the kit minimum of 1140 nm"), "{error}");

    let res = ResArray {
        name: "test_res".into(),
        w: 1_000,
        l: 400,
        units: 2,
        ends: ["A".into(), "B".into()],
        bulk: "VSS".into(),
    };
    let error = res.circuit().unwrap_err().to_string();
    assert!(
        error.contains("parameter l = 400 nm of rppd is under the kit minimum of 500 nm"),
        "{error}"
    );

    let route = ShieldedRoute {
        name: "test_route".into(),
        signal: "SIG".into(),
        shield: "VSS".into(),
        length: 20_000,
        width: 500,
        space: 235,
        load: None,
    };
    let error = route.circuit().unwrap_err().to_string();
    assert!(
        error.contains("parameter space = 235 nm of ShieldedRoute is under the kit minimum of 240 nm"),
        "{error}"
    );
    assert!(ShieldedRoute { space: 240, ..route }.circuit().is_ok());
}

#[test]
fn resistor_string_nets_run_in_series() {
    use multa::prim::{Primitive, ResArray};

    let res = ResArray {
        name: "test_res".into(),
        w: 1_000,
        l: 5_000,
        units: 3,
        ends: ["A".into(), "B".into()],
        bulk: "VSS".into(),
    };
    let circuit = res.circuit().unwrap();
    let ends: Vec<[String; 2]> = circuit.resistors.iter().map(|r| r.ends.clone()).collect();
    assert_eq!(ends[0], ["A".to_string(), "test_res_N1".to_string()]);
    assert_eq!(ends[1], ["test_res_N1".to_string(), "test_res_N2".to_string()]);
    assert_eq!(ends[2], ["test_res_N2".to_string(), "B".to_string()]);
    assert_eq!(ends[3], ["VSS".to_string(), "VSS".to_string()]);
    assert_eq!(circuit.resistors.len(), 5);
}
