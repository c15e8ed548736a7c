// ----------------------------------------------------------------------------
// tiler.rs    blocks that cannot be tiled or routed leave no view
// ----------------------------------------------------------------------------

mod common;

use multa::build::{build, Options};
use multa::cells::Description;
use multa::floor::{Floor, FloorBlock, Member};
use multa::netlist::Mos;
use multa::prim::{Stack, UnitArray};
use multa::tile::{Apart, Between, Block, Edge, Part, Tile};

use common::options;

/// Two 5/1 um units with the gate on `gate` and both drains on `drain`.
fn tile(name: &str, model: &str, gate: &str, drain: &str, bulk: &str) -> Tile {
    let source = if model == "sg13_hv_nmos" { "VSS" } else { "VDD" };
    let mut ports = vec![drain.to_string()];
    for net in [gate, source] {
        if !ports.iter().any(|p| p == net) {
            ports.push(net.to_string());
        }
    }
    if bulk != source {
        ports.push(bulk.to_string());
    }
    let array = UnitArray {
        name: name.into(),
        unit: Mos::new(model, 5_000, 1_000).unwrap(),
        rows: 1,
        columns: 2,
        gate: gate.into(),
        source: source.into(),
        drains: vec![drain.into(); 2],
        sources: Vec::new(),
        bulk: bulk.into(),
        ports,
    };
    Tile::new(name, Part::UnitArray(array), false)
}

fn block(upper: Vec<Tile>, lower: Vec<Tile>) -> Block {
    Block::new("test_block", &["A", "B", "VDD", "VSS"], upper, lower)
}

/// The error of a description that must not build, once no view of `cell` is found.
fn refusal(description: Description, options: &Options, cell: &str) -> String {
    let error = build(&description, options).unwrap_err();
    common::assert_no_views(options, cell);
    error.to_string()
}

// ---------------------------------------------------------------- cases -----

#[test]
fn clean_block_writes_every_view() {
    let options = options("tiler_clean");
    let mut upper = tile("UP", "sg13_hv_pmos", "A", "B", "VDD");
    upper.on_axis = true;
    let written = build(
        &Description::Block(block(vec![upper], vec![tile("LOW", "sg13_hv_nmos", "B", "A", "VSS")])),
        &options,
    )
    .unwrap();
    assert_eq!(written.len(), 4);
}

#[test]
fn stacks_tile_in_both_rows() {
    // the charger's far end is the kick's gate, so the channel joins them
    let options = options("tiler_stacks");
    let tile = |stack: Stack| Tile::new(&stack.name.clone(), Part::Stack(stack), true);
    let charger = Stack {
        name: "CHARGE".into(),
        unit: Mos::new("sg13_hv_pmos", 300, 10_000).unwrap(),
        units: 6,
        gate: "B".into(),
        ends: ["VDD".into(), "X".into()],
        bulk: "VDD".into(),
    };
    let kick = Stack {
        name: "KICK".into(),
        unit: Mos::new("sg13_hv_nmos", 1_000, 1_000).unwrap(),
        units: 1,
        gate: "X".into(),
        ends: ["A".into(), "VSS".into()],
        bulk: "VSS".into(),
    };
    let written = build(
        &Description::Block(block(vec![tile(charger)], vec![tile(kick)])),
        &options,
    )
    .unwrap();
    assert_eq!(written.len(), 4);
}

#[test]
fn crossed_nets_find_no_track() {
    // A lies under B on the left and B under A on the right, so neither track can go first
    let options = options("tiler_crossed");
    let mut upper = tile("UP", "sg13_hv_pmos", "B", "A", "VDD");
    let mut lower = tile("LOW", "sg13_hv_nmos", "A", "B", "VSS");
    upper.on_axis = true;
    lower.on_axis = true;
    let text = refusal(
        Description::Block(block(vec![upper], vec![lower])),
        &options,
        "test_block",
    );
    assert!(
        text.contains("cannot be connected: no free track in channel test_block_channel"),
        "{text}"
    );
    assert!(text.starts_with("net A ") || text.starts_with("net B "), "{text}");
}

#[test]
fn gap_under_the_rule_is_refused() {
    let options = options("tiler_gap");
    let mut second = tile("LOW2", "sg13_hv_nmos", "B", "B", "VSS");
    second.gap = Some(300);
    let lower = vec![tile("LOW1", "sg13_hv_nmos", "A", "A", "VSS"), second];
    let text = refusal(Description::Block(block(vec![], lower)), &options, "test_block");
    assert!(text.contains("tiles LOW1 and LOW2 stand 300 nm apart"), "{text}");
    assert!(text.contains("pSD.b"), "{text}");
}

#[test]
fn pin_that_no_channel_reaches_is_named() {
    // a bulk that is no supply stays on the ring's Metal1, which the channel does not reach
    let options = options("tiler_unreachable");
    let lower = vec![tile("LOW", "sg13_hv_nmos", "A", "B", "SUB")];
    let mut block = block(vec![], lower);
    block.ports.push("SUB".into());
    let text = refusal(Description::Block(block), &options, "test_block");
    assert!(
        text.contains("net SUB cannot be connected: its pin on Metal1 of tile LOW is on no layer that channel test_block_channel reaches"),
        "{text}"
    );
}

#[test]
fn tile_in_the_wrong_row_is_refused() {
    let options = options("tiler_wrong_row");
    let upper = vec![tile("LOW", "sg13_hv_nmos", "A", "B", "VSS")];
    let text = refusal(Description::Block(block(upper, vec![])), &options, "test_block");
    assert!(
        text.contains("tile LOW of test_block has a p-tap ring but stands in the n-tap row"),
        "{text}"
    );
}

#[test]
fn supply_pin_of_the_other_row_lands_on_a_ring() {
    // a PMOS whose gate sits on VSS, which only the lower row's ring carries
    let options = options("tiler_other_supply");
    let mut upper = tile("UP", "sg13_hv_pmos", "VSS", "A", "VDD");
    let mut lower = tile("LOW", "sg13_hv_nmos", "A", "B", "VSS");
    upper.on_axis = true;
    lower.on_axis = true;
    let written = build(&Description::Block(block(vec![upper], vec![lower])), &options).unwrap();
    assert_eq!(written.len(), 4);
}

#[test]
fn supply_pin_without_a_ring_edge_of_room_is_named() {
    // the lower row's only ring is one narrow stack, whose own stubs and Metal2 take its edge
    let options = options("tiler_no_ring_room");
    let mut upper = tile("UP", "sg13_hv_pmos", "VSS", "A", "VDD");
    upper.on_axis = true;
    let narrow = Stack {
        name: "NARROW".into(),
        unit: Mos::new("sg13_hv_nmos", 300, 1_000).unwrap(),
        units: 1,
        gate: "A".into(),
        ends: ["B".into(), "C".into()],
        bulk: "VSS".into(),
    };
    let lower = Tile::new("NARROW", Part::Stack(narrow), true);
    let mut block = block(vec![upper], vec![lower]);
    block.ports.push("C".into());
    let text = refusal(Description::Block(block), &options, "test_block");
    assert!(
        text.contains("net VSS cannot be connected: its pin on tile UP needs a ring of the other row, and no ring edge along channel test_block_channel has room for a stub"),
        "{text}"
    );
}

/// The height of a built cell from the SIZE line of its LEF, in um.
fn lef_height(options: &Options, cell: &str) -> String {
    let lef = std::fs::read_to_string(&options.view_paths(cell)[3]).unwrap();
    let size = lef.lines().find(|l| l.trim_start().starts_with("SIZE")).unwrap();
    size.split_whitespace().nth(3).unwrap().to_string()
}

/// A PMOS row over an NMOS row, joined by A.
fn two_rows(name: &str) -> Block {
    let mut two = block(
        vec![tile("UP", "sg13_hv_pmos", "A", "A", "VDD")],
        vec![tile("LOW", "sg13_hv_nmos", "A", "B", "VSS")],
    );
    two.name = name.into();
    two
}

/// The block with its lower tile in two rows, which makes it taller.
fn taller(mut block: Block) -> Block {
    if let Part::UnitArray(array) = &mut block.lower[0].part {
        (array.rows, array.drains) = (2, vec!["B".into(); 4]);
    }
    block
}

/// Two blocks side by side, A of the left one joined to A of the right one.
fn floor(left: Block, right: Block) -> Floor {
    let nets = |block: &Block| block.ports.clone();
    Floor {
        name: "test_floor".into(),
        ports: vec!["B".into(), "VDD".into(), "VSS".into()],
        members: vec![
            Member {
                instance: "LEFT".into(),
                nets: nets(&left),
                block: left,
            },
            Member {
                instance: "RIGHT".into(),
                nets: nets(&right),
                block: right,
            },
        ],
        labels: vec![],
        power: "VDD".into(),
        ground: "VSS".into(),
    }
}

/// Two blocks side by side that share only the supplies.
fn apart(left: Block, right: Block) -> Floor {
    let mut floor = floor(left, right);
    floor.ports = ["LA", "LB", "RA", "RB", "VDD", "VSS"]
        .iter()
        .map(|p| p.to_string())
        .collect();
    floor.members[0].nets = ["LA", "LB", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    floor.members[1].nets = ["RA", "RB", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    floor
}

/// Elements of one cell of a GDS file.
fn elements(path: &std::path::Path, cell: &str) -> Vec<gds21::GdsElement> {
    let library = gds21::GdsLibrary::load(path).unwrap();
    let found = library.structs.into_iter().find(|s| s.name == cell);
    found
        .unwrap_or_else(|| panic!("{} holds no cell {cell}", path.display()))
        .elems
}

#[test]
fn floor_draws_every_block_at_the_taller_height() {
    for (case, tall_left) in [("floor_left_taller", true), ("floor_right_taller", false)] {
        let options = options(case);
        let (short, tall) = (two_rows("short_block"), taller(two_rows("tall_block")));
        build(&Description::Block(tall.clone()), &options).unwrap();
        let height = lef_height(&options, "tall_block");
        build(&Description::Block(short.clone()), &options).unwrap();
        assert_ne!(lef_height(&options, "short_block"), height, "{case}");

        let floor = if tall_left {
            apart(tall, short)
        } else {
            apart(short, tall)
        };
        build(&Description::Floor(floor.clone()), &options).unwrap();
        assert_eq!(lef_height(&options, "test_floor"), height, "{case}");

        // each block alone is the cell of its name inside the floor
        for instance in ["LEFT", "RIGHT"] {
            let member = FloorBlock::new(floor.clone(), instance).unwrap();
            let name = member.block().name.clone();
            build(&Description::FloorBlock(member), &options).unwrap();
            assert_eq!(lef_height(&options, &name), height, "{case}: {name}");
            let alone = elements(&options.view_paths(&name)[2], &name);
            let inside = elements(&options.view_paths("test_floor")[2], &name);
            assert!(
                alone == inside,
                "{case}: {name} alone differs from {name} in test_floor"
            );
        }
    }
}

#[test]
fn floor_block_that_cannot_grow_is_refused() {
    // a block of one row has no channel between rows to make taller
    let options = options("floor_cannot_grow");
    let mut low = block(vec![], vec![tile("LOW", "sg13_hv_nmos", "A", "B", "VSS")]);
    low.name = "low_block".into();
    let text = refusal(
        Description::Floor(apart(two_rows("left_block"), low)),
        &options,
        "test_floor",
    );
    assert!(
        text.contains("block RIGHT of floor test_floor came out")
            && text.contains("so its straps miss those of the others"),
        "{text}"
    );
}

#[test]
fn floor_block_of_no_member_is_refused() {
    let floor = apart(two_rows("left_block"), two_rows("right_block"));
    let error = FloorBlock::new(floor, "MIDDLE").unwrap_err().to_string();
    assert!(error.contains("floor test_floor has no block MIDDLE"), "{error}");
}

#[test]
fn floor_net_without_a_facing_edge_is_refused() {
    // A leaves both blocks, but neither names an edge for it
    let options = options("floor_no_edge");
    let (left, right) = (two_rows("left_block"), two_rows("right_block"));
    let text = refusal(Description::Floor(floor(left, right)), &options, "test_floor");
    assert!(text.contains("net A cannot be connected"), "{text}");
}

#[test]
fn floor_net_at_one_height_crosses_the_gap_in_a_horizontal_route() {
    // A runs out of each block on its facing edge, on the same track of equal blocks
    let options = options("floor_across");
    let (mut left, mut right) = (two_rows("left_block"), two_rows("right_block"));
    left.edge_ports = vec![("A".into(), Edge::Right)];
    right.edge_ports = vec![("A".into(), Edge::Left)];
    let mut floor = apart(left, right);
    floor.ports = ["LB", "RB", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    floor.members[0].nets = ["A", "LB", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    floor.members[1].nets = ["A", "RB", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    floor.labels = vec!["A".into()];
    build(&Description::Floor(floor), &options).unwrap();
    let route = elements(&options.view_paths("test_floor")[2], "test_floor_a");
    assert!(!route.is_empty(), "test_floor holds no route of A");
}

#[test]
fn shielded_nets_get_a_ground_track_between() {
    let options = options("tiler_shield");
    let mut block = two_rows("test_block");
    build(&Description::Block(block.clone()), &options).unwrap();
    let bare = lef_height(&options, "test_block");

    // A runs from the upper tile's gate past B's port, so a shield adds one track
    block.apart = vec![Apart::new("B", "A", Between::Shield)];
    build(&Description::Block(block), &options).unwrap();
    let shielded = lef_height(&options, "test_block");
    let pitch = shielded.parse::<f64>().unwrap() - bare.parse::<f64>().unwrap();
    assert!((pitch - 0.51).abs() < 1e-6, "{bare} um bare, {shielded} um shielded");
}

#[test]
fn shield_without_a_ring_edge_of_room_names_both_nets() {
    // the lower row's only ring is one narrow stack, whose own stubs and Metal2 take its edge
    let options = options("tiler_shield_no_room");
    let mut upper = tile("UP", "sg13_hv_pmos", "A", "A", "VDD");
    upper.on_axis = true;
    let narrow = Stack {
        name: "NARROW".into(),
        unit: Mos::new("sg13_hv_nmos", 300, 1_000).unwrap(),
        units: 1,
        gate: "A".into(),
        ends: ["B".into(), "C".into()],
        bulk: "VSS".into(),
    };
    let lower = Tile::new("NARROW", Part::Stack(narrow), true);
    let mut block = block(vec![upper], vec![lower]);
    block.ports.push("C".into());
    block.apart = vec![Apart::new("A", "B", Between::Shield)];
    let text = refusal(Description::Block(block), &options, "test_block");
    assert!(
        text.contains("net A cannot be connected: it is kept apart from B by a shield on VSS, and no ring edge of the lower row along channel test_block_channel has room for the shield's stub"),
        "{text}"
    );
}
