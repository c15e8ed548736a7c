// ----------------------------------------------------------------------------
// tile.rs    tiler and channel router of a block
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Orientation, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::Circuit;
use crate::prim::guard_ring::{GuardRing, TapKind};
use crate::prim::unit_array::{LINE_PITCH, LINE_WIDTH};
use crate::prim::{CapArray, CentroidPair, Primitive, ResArray, Stack, UnitArray};
use crate::tech::{rule, Layer, ACTIV, CONT, M2, M3, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2};

/// A primitive that the tiler can place.
#[derive(Clone, Debug)]
pub enum Part {
    UnitArray(UnitArray),
    CentroidPair(CentroidPair),
    CapArray(CapArray),
    ResArray(ResArray),
    Stack(Stack),
}

impl Part {
    fn primitive(&self) -> &dyn Primitive {
        match self {
            Part::UnitArray(part) => part,
            Part::CentroidPair(part) => part,
            Part::CapArray(part) => part,
            Part::ResArray(part) => part,
            Part::Stack(part) => part,
        }
    }
}

/// One tile of a row: a primitive under an instance name, centred on the
/// block's axis or beside the tile nearer the axis. With a gap, its ring
/// stands that far from its neighbour's; without, the two abut.
#[derive(Clone, Debug)]
pub struct Tile {
    pub name: String,
    pub part: Part,
    pub on_axis: bool,
    pub gap: Option<i64>,
}

/// A block of two rows of tiles about one horizontal channel.
#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    pub ports: Vec<String>,
    /// Row above the channel, n-tap tiles with their pins facing down.
    pub upper: Vec<Tile>,
    /// Row below the channel, p-tap tiles with their pins facing up.
    pub lower: Vec<Tile>,
    /// Net pairs that share one track, the first left of the axis and the
    /// second right of it, with their inner ends mirrored about the axis.
    pub symmetric: Vec<(String, String)>,
    /// Port tracks run out to the block's left or right edge.
    pub edge_ports: Vec<(String, Edge)>,
    pub power: String,
    pub ground: String,
    /// Net pairs whose tracks never run side by side in the channel.
    pub apart: Vec<Apart>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Left,
    Right,
}

/// Two nets whose tracks keep a track between them wherever they run
/// alongside each other.
#[derive(Clone, Debug)]
pub struct Apart {
    pub nets: (String, String),
    pub between: Between,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Between {
    /// An empty track.
    Spare,
    /// A track on the block's ground, joined to a ring of the lower row.
    Shield,
}

impl Apart {
    pub fn new(first: &str, second: &str, between: Between) -> Apart {
        Apart {
            nets: (first.into(), second.into()),
            between,
        }
    }
}

// ---------------------------------------------------------------- drawing rules

/// Supply strap, laid over each ring's far side and reaching this far in from its outer edge.
pub(crate) const STRAP_WIDTH: i64 = 2_000;
const DROP_WIDTH: i64 = 1_000;
const PORT_LENGTH: i64 = 1_000;
const VIA_PITCH: i64 = 1_000;
/// Stub and track pads: the via with its end-of-line enclosure.
const PAD: i64 = rule::VN_A + 2 * rule::VN_C1;

// ---------------------------------------------------------------- block -----

impl Tile {
    /// A tile that abuts its neighbours.
    pub fn new(name: &str, part: Part, on_axis: bool) -> Tile {
        Tile {
            name: name.into(),
            part,
            on_axis,
            gap: None,
        }
    }
}

impl Block {
    /// A block between the supplies VDD and VSS, with no symmetric nets,
    /// edge ports or nets kept apart.
    pub fn new(name: &str, ports: &[&str], upper: Vec<Tile>, lower: Vec<Tile>) -> Block {
        Block {
            name: name.into(),
            ports: crate::netlist::names(ports),
            upper,
            lower,
            symmetric: vec![],
            edge_ports: vec![],
            power: "VDD".into(),
            ground: "VSS".into(),
            apart: vec![],
        }
    }

    fn tiles(&self) -> impl Iterator<Item = &Tile> {
        self.upper.iter().chain(self.lower.iter())
    }

    fn channel(&self) -> String {
        format!("{}_channel", self.name)
    }
}

// ---------------------------------------------------------------- tiles -----

/// A tile's cell turned so that its pins face the channel, with what the router needs.
struct Placed {
    name: String,
    cell: Cell,
    orientation: Orientation,
    ring: GuardRing,
    /// Signal pins: net, metal level and rectangle, in tile coordinates.
    pins: Vec<(String, u8, Rect)>,
    origin: Point,
}

impl Placed {
    fn placement(&self) -> Placement {
        Placement {
            origin: self.origin,
            orientation: self.orientation,
        }
    }

    fn rect(&self, rect: &Rect) -> Rect {
        self.placement().rect(rect)
    }

    fn ring_outer(&self) -> Rect {
        self.rect(&self.ring.outer())
    }
}

fn prepare(
    block: &Block,
    tile: &Tile,
    upper: bool,
    leaves: &BTreeMap<String, Leaf>,
    names: &[String],
) -> Result<Placed> {
    let mut cell = tile.part.primitive().layout(leaves, names)?;
    cell.name = format!("{}_{}", block.name, tile.name.to_lowercase());
    let ring = match cell.rings.as_slice() {
        [ring] => ring.clone(),
        rings => {
            return Err(Error::Description(format!(
                "tile {} of {} has {} tap rings, the tiler needs exactly one",
                tile.name,
                block.name,
                rings.len()
            )))
        }
    };
    let (wanted, supply) = if upper {
        (TapKind::Well, &block.power)
    } else {
        (TapKind::Substrate, &block.ground)
    };
    if ring.kind != wanted {
        return Err(Error::Description(format!(
            "tile {} of {} has a {} ring but stands in the {} row",
            tile.name,
            block.name,
            kind_name(ring.kind),
            kind_name(wanted)
        )));
    }

    // signal pins, all on the side of the ring that will face the channel
    let outer = ring.outer();
    let mut pins = Vec::new();
    let mut above = 0;
    let mut below = 0;
    for pin in &cell.pins {
        if pin.net == *supply {
            continue;
        }
        if !matches!(pin.metal.level, 2 | 3) {
            return Err(Error::Route {
                net: pin.net.clone(),
                cause: format!(
                    "its pin on {} of tile {} is on no layer that channel {} reaches",
                    pin.metal.lef_name,
                    tile.name,
                    block.channel()
                ),
            });
        }
        if pin.rect.y0 >= outer.y1 {
            above += 1;
        } else if pin.rect.y1 <= outer.y0 {
            below += 1;
        } else {
            return Err(Error::Route {
                net: pin.net.clone(),
                cause: format!(
                    "its pin of tile {} lies inside the ring, where channel {} cannot reach it",
                    tile.name,
                    block.channel()
                ),
            });
        }
        pins.push((pin.net.clone(), pin.metal.level, pin.rect));
    }
    let faces_up = match (above, below) {
        (_, 0) => true,
        (0, _) => false,
        _ => {
            let net = cell
                .pins
                .iter()
                .find(|p| p.rect.y1 <= outer.y0 && p.net != block.power && p.net != block.ground)
                .map(|p| p.net.clone())
                .unwrap_or_default();
            return Err(Error::Route {
                net,
                cause: format!(
                    "tile {} has pins on both sides of its ring, and channel {} reaches one side only",
                    tile.name,
                    block.channel()
                ),
            });
        }
    };
    let orientation = if faces_up != upper {
        Orientation::R0
    } else {
        Orientation::MX
    };
    Ok(Placed {
        name: tile.name.clone(),
        cell,
        orientation,
        ring,
        pins,
        origin: Point::new(0, 0),
    })
}

fn kind_name(kind: TapKind) -> &'static str {
    match kind {
        TapKind::Substrate => "p-tap",
        TapKind::Well => "n-tap",
    }
}

/// Places a row: the axis tile centred on x = 0, the others abutting outwards,
/// every ring edge facing the channel on y = `face`.
fn place_row(
    block: &Block,
    row: &mut [Placed],
    (on_axis, gaps): (&[bool], &[Option<i64>]),
    upper: bool,
    face: i64,
) -> Result<()> {
    if row.is_empty() {
        return Ok(());
    }
    let anchors: Vec<usize> = (0..row.len()).filter(|k| on_axis[*k]).collect();
    if anchors.len() > 1 {
        return Err(Error::Description(format!(
            "a row of {} has {} tiles on the axis, {} and {}",
            block.name,
            anchors.len(),
            row[anchors[0]].name,
            row[anchors[1]].name
        )));
    }
    let anchor = anchors.first().copied().unwrap_or(0);
    let width = row[anchor].ring.width;
    for tile in row.iter() {
        if tile.ring.width != width {
            return Err(Error::Description(format!(
                "tile {} has a ring {} nm wide and {} one {} nm wide, so they cannot share an edge",
                tile.name, tile.ring.width, row[anchor].name, width
            )));
        }
    }

    // the channel side of each ring on the face line
    for tile in row.iter_mut() {
        tile.origin = Point::new(0, 0);
        let outer = tile.ring_outer();
        let dy = if upper { face - outer.y0 } else { face - outer.y1 };
        tile.origin = Point::new(0, dy);
    }

    // the anchor on the axis, or its left ring edge on x = 0
    let outer = row[anchor].ring_outer();
    let dx = if anchors.is_empty() {
        -outer.x0
    } else {
        let twice = outer.x0 + outer.x1;
        if twice % 10 != 0 {
            return Err(Error::Description(format!(
                "tile {} has its centre off the grid",
                row[anchor].name
            )));
        }
        -twice / 2
    };
    row[anchor].origin = row[anchor].origin.shifted(dx, 0);

    // neighbours abut, the facing ring edges laid over each other, or stand apart by their gap
    let kind = row[anchor].ring.kind;
    for k in anchor + 1..row.len() {
        let step = match gaps[k] {
            Some(gap) => {
                check_gap(kind, &row[k - 1].name, &row[k].name, gap)?;
                gap
            }
            None => -width,
        };
        let left = row[k - 1].ring_outer();
        let right = row[k].ring_outer();
        row[k].origin = row[k].origin.shifted(left.x1 + step - right.x0, 0);
    }
    for k in (0..anchor).rev() {
        let step = match gaps[k] {
            Some(gap) => {
                check_gap(kind, &row[k].name, &row[k + 1].name, gap)?;
                gap
            }
            None => -width,
        };
        let right = row[k + 1].ring_outer();
        let left = row[k].ring_outer();
        row[k].origin = row[k].origin.shifted(right.x0 - step - left.x1, 0);
    }
    Ok(())
}

/// Leaves out the contacts of a tile's edge that the tile on its left already contacts,
/// because two contact rows on one shared edge would overlap or stand too close.
fn share_edges(row: &mut [Placed]) {
    let pitch = rule::CNT_A + rule::CNT_B;
    for k in 1..row.len() {
        let left = row[k - 1].ring_outer();
        if row[k].ring_outer().x0 != left.x1 - row[k].ring.width {
            continue;
        }
        let edge = left.x1 - row[k].ring.width / 2 - row[k].origin.x;

        // only along the left ring's span, so that the rest of the edge keeps its contacts (LU.d1)
        let span = row[k].placement();
        row[k].cell.shapes.retain(|(layer, rect)| {
            let centre = span.rect(rect).centre();
            *layer != CONT
                || (rect.centre().x - edge).abs() >= pitch
                || centre.y < left.y0 - pitch
                || centre.y > left.y1 + pitch
        });
    }
}

// ---------------------------------------------------------------- gaps ------

/// Layer extents of a placed tile, for the spacing rules across the channel.
fn extents(tile: &Placed, leaves: &BTreeMap<String, Leaf>, layers: &[Layer]) -> Result<Vec<Option<Rect>>> {
    layers
        .iter()
        .map(|layer| Ok(tile.cell.layer_extent(leaves, layer)?.map(|r| tile.rect(&r))))
        .collect()
}

/// Smallest distance between the two rows' outer layers that the rules allow, with the rule that sets it.
fn row_gap(
    lower: &[Placed],
    upper: &[Placed],
    leaves: &BTreeMap<String, Leaf>,
) -> Result<Vec<(&'static str, i64, i64, i64)>> {
    // (rule, value, lower layer, upper layer)
    let rules: [(&str, i64, usize, usize); 6] = [
        ("NW.b", rule::NW_B, 0, 0),
        ("NW.f1", rule::NW_F1, 1, 0),
        ("NW.f1", rule::NW_F1, 0, 1),
        ("pSD.b", rule::PSD_B, 2, 2),
        ("Act.b", rule::ACT_B, 1, 1),
        ("M1.e", rule::M1_E, 3, 3),
    ];
    let layers = [NWELL, ACTIV, PSD, METAL1];
    let mut bounds = Vec::new();
    for low in lower {
        let low_extents = extents(low, leaves, &layers)?;
        for high in upper {
            let high_extents = extents(high, leaves, &layers)?;
            for (name, value, a, b) in rules {
                if let (Some(l), Some(h)) = (low_extents[a], high_extents[b]) {
                    if l.x0 < h.x1 + value && h.x0 < l.x1 + value {
                        bounds.push((name, value, l.y1, h.y0));
                    }
                }
            }
        }
    }
    Ok(bounds)
}

/// A gap between the rings of two like tiles, against the largest rule between their outer layers.
pub fn check_gap(kind: TapKind, left: &str, right: &str, gap: i64) -> Result<()> {
    // NWell of n-tap rings reaches NW.c1 beyond the ring, pSD of p-tap rings pSD.c
    let rules: &[(&str, i64)] = match kind {
        TapKind::Well => &[
            ("NW.b", rule::NW_B + 2 * rule::NW_C1),
            ("M1.e", rule::M1_E),
            ("Act.b", rule::ACT_B),
        ],
        TapKind::Substrate => &[
            ("pSD.b", rule::PSD_B + 2 * rule::PSD_C),
            ("M1.e", rule::M1_E),
            ("Act.b", rule::ACT_B),
        ],
    };
    let broken = rules
        .iter()
        .filter(|(_, value)| gap < *value)
        .max_by_key(|(_, value)| *value);
    match broken {
        Some((name, value)) => Err(Error::Description(format!(
            "tiles {left} and {right} stand {gap} nm apart ring to ring, under {value} nm that {name} needs; abut them or part them further"
        ))),
        None => Ok(()),
    }
}

// ---------------------------------------------------------------- router ----

/// A vertical Metal2 stub from a pin to its net's track.
#[derive(Clone, Debug)]
struct Stub {
    net: String,
    x: i64,
    /// Where the stub leaves the pin, and the pin's metal level.
    from: i64,
    level: u8,
    upper: bool,
    tile: String,
}

fn stubs(row: &[Placed], upper: bool) -> Vec<Stub> {
    let mut found = Vec::new();
    for tile in row {
        for (net, level, rect) in &tile.pins {
            let r = tile.rect(rect);
            let from = match level {
                3 => r.centre().y,
                _ if upper => r.y0 + PAD / 2,
                _ => r.y1 - PAD / 2,
            };
            found.push(Stub {
                net: net.clone(),
                x: r.centre().x,
                from,
                level: *level,
                upper,
                tile: tile.name.clone(),
            });
        }
    }
    found
}

/// A stub from the channel side of a ring in `row`, for a supply net whose
/// pin stands in the other row or for a shield. It lands on the ring's Metal1
/// with a Via1, as near the wanted place as the tile's own Via1 and Metal2
/// allow, one track pitch from each of `blockers`.
fn ring_stub(block: &Block, row: &[Placed], upper: bool, blockers: &[Stub], wanted: &Stub) -> Result<Stub> {
    const STEP: i64 = 50;
    let mut best: Option<Stub> = None;
    for tile in row {
        let outer = tile.ring_outer();
        let width = tile.ring.width;
        let y = if upper {
            outer.y0 + width / 2
        } else {
            outer.y1 - width / 2
        };

        // the stub's Metal2 runs from its pad into the channel
        let reach = |x: i64| {
            if upper {
                Rect::new(x - LINE_WIDTH / 2, i64::MIN / 4, x + LINE_WIDTH / 2, y + PAD / 2)
            } else {
                Rect::new(x - LINE_WIDTH / 2, y - PAD / 2, x + LINE_WIDTH / 2, i64::MAX / 4)
            }
        };
        let shapes: Vec<(Layer, Rect)> = tile
            .cell
            .shapes
            .iter()
            .filter(|(layer, _)| *layer == VIA1 || *layer == METAL2)
            .map(|(layer, rect)| (*layer, tile.rect(rect)))
            .collect();
        let free = |x: i64| {
            let via = Rect::centred(Point::new(x, y), rule::V1_A, rule::V1_A);
            let metal = reach(x);
            blockers.iter().all(|s| (s.x - x).abs() >= LINE_PITCH)
                && shapes.iter().all(|(layer, rect)| {
                    if *layer == VIA1 {
                        !rect.grown(rule::V1_B).overlaps(&via)
                    } else {
                        !rect.grown(rule::MN_E).overlaps(&metal)
                    }
                })
        };

        // off the corners, where a neighbour's ring edge may lie over this one
        let low = outer.x0 + width + LINE_PITCH;
        let high = outer.x1 - width - LINE_PITCH;
        if low > high {
            continue;
        }
        let start = crate::geom::snap_down(wanted.x.clamp(low, high));
        let mut offset = 0;
        while start - offset >= low || start + offset <= high {
            let found = [start - offset, start + offset]
                .into_iter()
                .find(|x| (low..=high).contains(x) && free(*x));
            if let Some(x) = found {
                if best
                    .as_ref()
                    .is_none_or(|b| (x - wanted.x).abs() < (b.x - wanted.x).abs())
                {
                    best = Some(Stub {
                        net: wanted.net.clone(),
                        x,
                        from: y,
                        level: 1,
                        upper,
                        tile: tile.name.clone(),
                    });
                }
                break;
            }
            offset += STEP;
        }
    }
    best.ok_or_else(|| Error::Route {
        net: wanted.net.clone(),
        cause: format!(
            "its pin on tile {} needs a ring of the other row, and no ring edge along channel {} has room for a stub",
            wanted.tile,
            block.channel()
        ),
    })
}

/// Track of each net, bottom first; the nets of a symmetric pair share one.
fn order_tracks(block: &Block, stubs: &[Stub], nets: &[String]) -> Result<BTreeMap<String, usize>> {
    let mut group: BTreeMap<String, String> = nets.iter().map(|n| (n.clone(), n.clone())).collect();
    for (a, b) in &block.symmetric {
        if group.contains_key(a) && group.contains_key(b) {
            group.insert(b.clone(), a.clone());
        }
    }
    let nodes: BTreeSet<String> = group.values().cloned().collect();

    // stubs of different nets one above the other
    let mut below: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for (i, a) in stubs.iter().enumerate() {
        for b in &stubs[i + 1..] {
            if a.net == b.net || (a.x - b.x).abs() >= LINE_PITCH {
                continue;
            }
            if a.upper == b.upper {
                return Err(Error::Route {
                    net: a.net.clone(),
                    cause: format!(
                        "its stub from tile {} meets the stub of {} from tile {} on Metal2 in channel {}",
                        a.tile,
                        b.net,
                        b.tile,
                        block.channel()
                    ),
                });
            }
            let (low, high) = if a.upper { (b, a) } else { (a, b) };
            let (low, high) = (group[&low.net].clone(), group[&high.net].clone());
            if low == high {
                return Err(Error::Route {
                    net: a.net.clone(),
                    cause: format!(
                        "it shares a track with {} but their stubs face each other in channel {}",
                        b.net,
                        block.channel()
                    ),
                });
            }
            below.entry(high).or_default().insert(low);
        }
    }

    // bottom up, each time the first net by name whose lower neighbours are placed
    let mut order: BTreeMap<String, usize> = BTreeMap::new();
    let mut left: BTreeSet<String> = nodes.clone();
    while !left.is_empty() {
        let next = left
            .iter()
            .find(|n| {
                below
                    .get(*n)
                    .is_none_or(|set| set.iter().all(|m| order.contains_key(m)))
            })
            .cloned();
        let Some(next) = next else {
            let net = left.iter().next().unwrap().clone();
            let blockers: Vec<String> = below[&net]
                .iter()
                .filter(|m| !order.contains_key(*m))
                .cloned()
                .collect();
            return Err(Error::Route {
                net,
                cause: format!(
                    "no free track in channel {}: its stubs and those of {} each need the other's track below their own",
                    block.channel(),
                    blockers.join(", ")
                ),
            });
        };
        let index = order.len();
        order.insert(next.clone(), index);
        left.remove(&next);
    }
    Ok(nets.iter().map(|n| (n.clone(), order[&group[n]])).collect())
}

/// A net's track along x, and the part that carries the port's pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Reach {
    x0: i64,
    x1: i64,
    pin: Option<(i64, i64)>,
}

/// A ground track between two nets kept apart, with the first pair that asked for it.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Shield {
    slot: usize,
    x0: i64,
    x1: i64,
    nets: (String, String),
}

impl Block {
    /// Each net's track along x over its stubs. A port's track runs on to the
    /// block's edge or 1 um away from the axis, and a short track is
    /// lengthened outwards to the Metal3 minimum area.
    fn reaches(&self, spans: &BTreeMap<String, (i64, i64)>, (left, right): (i64, i64)) -> BTreeMap<String, Reach> {
        let mut reaches = BTreeMap::new();
        for (net, (x0, x1)) in spans {
            let mut reach = Reach {
                x0: *x0,
                x1: *x1,
                pin: None,
            };
            if self.ports.contains(net) && *net != self.power && *net != self.ground {
                let edge = self.edge_ports.iter().find(|(n, _)| n == net).map(|(_, e)| *e);
                let outwards_left = match edge {
                    Some(Edge::Left) => {
                        reach.x0 = left;
                        true
                    }
                    Some(Edge::Right) => {
                        reach.x1 = right;
                        false
                    }
                    None if (reach.x0 + reach.x1) / 2 < 0 => {
                        reach.x0 -= PORT_LENGTH;
                        true
                    }
                    None => {
                        reach.x1 += PORT_LENGTH;
                        false
                    }
                };
                reach.pin = Some(if outwards_left {
                    (reach.x0, reach.x0 + PORT_LENGTH)
                } else {
                    (reach.x1 - PORT_LENGTH, reach.x1)
                });
            }

            let short = crate::geom::snap_up((rule::area::MN_D + LINE_WIDTH - 1) / LINE_WIDTH) - (reach.x1 - reach.x0);
            if short > 0 {
                if (reach.x0 + reach.x1) / 2 < 0 {
                    reach.x0 -= short;
                } else {
                    reach.x1 += short;
                }
            }
            reaches.insert(net.clone(), reach);
        }
        reaches
    }
}

/// Track slots of the nets, bottom first, and the shields, once each pair
/// kept apart has a track between its two wherever they run alongside each
/// other. A spare slot goes above the lower of two adjacent tracks, and a
/// shield slot above the lower of two shielded tracks, adjacent or not. Pairs
/// that need a slot at one place share it, a shield as wide as all of them.
fn separate(
    block: &Block,
    order: &BTreeMap<String, usize>,
    reaches: &BTreeMap<String, Reach>,
) -> Result<(BTreeMap<String, usize>, Vec<Shield>)> {
    let mut spare: BTreeSet<usize> = BTreeSet::new();
    let mut shielded: BTreeMap<usize, Shield> = BTreeMap::new();
    for apart in &block.apart {
        let (a, b) = &apart.nets;
        let failed = |cause: String| Error::Route { net: a.clone(), cause };
        if a == b {
            return Err(failed(format!("block {} keeps it apart from itself", block.name)));
        }
        let (Some(first), Some(second)) = (order.get(a), order.get(b)) else {
            let missing = if order.contains_key(a) { b } else { a };
            return Err(failed(format!(
                "it is kept apart from {b}, and {missing} has no track in channel {}",
                block.channel()
            )));
        };
        if first == second {
            return Err(failed(format!(
                "it is kept apart from {b}, and the two share one track in channel {}",
                block.channel()
            )));
        }
        let (ra, rb) = (reaches[a], reaches[b]);
        let (x0, x1) = (ra.x0.max(rb.x0), ra.x1.min(rb.x1));
        if x0 >= x1 {
            continue;
        }
        let (low, high) = (*first.min(second), *first.max(second));
        match apart.between {
            Between::Spare => {
                if high - low == 1 {
                    spare.insert(low);
                }
            }
            Between::Shield => {
                let shield = shielded.entry(low).or_insert(Shield {
                    slot: 0,
                    x0,
                    x1,
                    nets: (a.clone(), b.clone()),
                });
                shield.x0 = shield.x0.min(x0);
                shield.x1 = shield.x1.max(x1);
            }
        }
    }

    // one new slot above each such track
    let above: BTreeSet<usize> = spare.iter().chain(shielded.keys()).copied().collect();
    let shifted = |index: usize| index + above.range(..index).count();
    let slots = order
        .iter()
        .map(|(net, index)| (net.clone(), shifted(*index)))
        .collect();
    let shields = shielded
        .into_iter()
        .map(|(low, shield)| Shield {
            slot: shifted(low) + 1,
            ..shield
        })
        .collect();
    Ok((slots, shields))
}

/// The Via2 of a stub on its track at (x, y), or, where a Via2 of the same
/// track stands within a via pitch, a Metal2 bar over both stubs instead.
fn land(landed: &mut Vec<(i64, i64)>, x: i64, y: i64) -> (Layer, Rect) {
    let near = landed
        .iter()
        .find(|(other, at)| *at == y && (x - other).abs() < rule::VN_A + rule::VN_B);
    match near {
        Some((other, _)) => (
            METAL2,
            Rect::new(
                x.min(*other) - LINE_WIDTH / 2,
                y - PAD / 2,
                x.max(*other) + LINE_WIDTH / 2,
                y + PAD / 2,
            ),
        ),
        None => {
            landed.push((x, y));
            (VIA2, Rect::centred(Point::new(x, y), rule::VN_A, rule::VN_A))
        }
    }
}

// ---------------------------------------------------------------- layout ----

impl Primitive for Block {
    /// The block's circuit: every tile's circuit, with device names and inner
    /// nets prefixed by the tile's name.
    fn circuit(&self) -> Result<Circuit> {
        let ports: Vec<&str> = self.ports.iter().map(String::as_str).collect();
        let mut circuit = Circuit::new(&self.name, &ports);
        let mut names = BTreeSet::new();
        for tile in self.tiles() {
            if !names.insert(tile.name.clone()) {
                return Err(Error::Description(format!(
                    "block {} has two tiles named {}",
                    self.name, tile.name
                )));
            }
            let inner = tile.part.primitive().circuit()?;
            let net = |name: &String| {
                if inner.ports.contains(name) {
                    name.clone()
                } else {
                    format!("{}_{name}", tile.name)
                }
            };
            for device in inner.devices {
                circuit.devices.push(crate::netlist::Device {
                    name: format!("{}_{}", tile.name, device.name),
                    drain: net(&device.drain),
                    gate: net(&device.gate),
                    source: net(&device.source),
                    bulk: net(&device.bulk),
                    ..device
                });
            }
            for capacitor in inner.capacitors {
                circuit.capacitors.push(crate::netlist::Capacitor {
                    name: format!("{}_{}", tile.name, capacitor.name),
                    top: net(&capacitor.top),
                    bottom: net(&capacitor.bottom),
                    ..capacitor
                });
            }
            for resistor in inner.resistors {
                circuit.resistors.push(crate::netlist::Resistor {
                    name: format!("{}_{}", tile.name, resistor.name),
                    ends: [net(&resistor.ends[0]), net(&resistor.ends[1])],
                    bulk: net(&resistor.bulk),
                    ..resistor
                });
            }
        }
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        self.tiles().flat_map(|t| t.part.primitive().leaf_requests()).collect()
    }

    /// The block at the height its tiles and tracks need.
    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.draw(leaves, leaf_names, 0)
    }
}

impl Block {
    /// The block with its channel `extra` taller than the tiles and tracks need.
    pub fn draw(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String], extra: i64) -> Result<Cell> {
        self.circuit()?;

        // tiles, turned to face the channel
        let mut names = leaf_names;
        let mut rows: [Vec<Placed>; 2] = [Vec::new(), Vec::new()];
        for (index, (row, upper)) in [(&self.upper, true), (&self.lower, false)].into_iter().enumerate() {
            for tile in row {
                let count = tile.part.primitive().leaf_requests().len();
                if names.len() < count {
                    return Err(Error::Description(format!("no leaves for tile {}", tile.name)));
                }
                rows[index].push(prepare(self, tile, upper, leaves, &names[..count])?);
                names = &names[count..];
            }
        }
        let [mut upper, mut lower] = rows;
        let axis = |row: &[Tile]| row.iter().map(|t| t.on_axis).collect::<Vec<bool>>();
        let gaps = |row: &[Tile]| row.iter().map(|t| t.gap).collect::<Vec<Option<i64>>>();
        place_row(self, &mut lower, (&axis(&self.lower), &gaps(&self.lower)), false, 0)?;

        // stubs and track order
        let mut all_stubs = stubs(&lower, false);
        place_row(self, &mut upper, (&axis(&self.upper), &gaps(&self.upper)), true, 0)?;
        all_stubs.extend(stubs(&upper, true));

        // a supply pin in the other row's tiles reaches that supply through a ring edge across the channel
        let mut crossing: BTreeMap<String, Stub> = BTreeMap::new();
        for stub in &all_stubs {
            let other = if stub.upper { &self.ground } else { &self.power };
            if stub.net == *other {
                crossing.entry(stub.net.clone()).or_insert_with(|| stub.clone());
            }
        }
        for stub in crossing.values() {
            let row = if stub.upper { &lower } else { &upper };
            let blockers: Vec<Stub> = all_stubs.iter().filter(|s| s.upper != stub.upper).cloned().collect();
            let tap = ring_stub(self, row, !stub.upper, &blockers, stub)?;
            all_stubs.push(tap);
        }
        let mut pin_count: BTreeMap<String, usize> = BTreeMap::new();
        for stub in &all_stubs {
            *pin_count.entry(stub.net.clone()).or_default() += 1;
        }
        for (net, count) in &pin_count {
            if *count < 2 && !self.ports.contains(net) {
                return Err(Error::Route {
                    net: net.clone(),
                    cause: format!(
                        "it has one pin and is no port, so channel {} has nothing to join",
                        self.channel()
                    ),
                });
            }
        }
        let nets: Vec<String> = pin_count.keys().cloned().collect();
        let order = order_tracks(self, &all_stubs, &nets)?;

        // each net's track along x, from its stubs and its port
        let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
        for stub in &all_stubs {
            let span = spans.entry(stub.net.clone()).or_insert((i64::MAX, i64::MIN));
            span.0 = span.0.min(stub.x - LINE_WIDTH / 2);
            span.1 = span.1.max(stub.x + LINE_WIDTH / 2);
        }
        let mut sides = Vec::new();
        for tile in lower.iter().chain(upper.iter()) {
            let bbox = tile.rect(&tile.cell.bbox(leaves)?);
            sides.push((bbox.x0, bbox.x1));
        }
        let left = sides.iter().map(|s| s.0).min();
        let right = sides.iter().map(|s| s.1).max();
        let (Some(left), Some(right)) = (left, right) else {
            return Err(Error::Description(format!("block {} has no tile", self.name)));
        };
        let reaches = self.reaches(&spans, (left, right));

        // nets kept apart, and a ground stub from a lower ring to each shield
        let (slots, mut shields) = separate(self, &order, &reaches)?;
        let mut shield_stubs = Vec::new();
        for shield in shields.iter_mut() {
            let (a, b) = &shield.nets;
            let wanted = Stub {
                net: self.ground.clone(),
                x: (shield.x0 + shield.x1) / 2,
                from: 0,
                level: 1,
                upper: false,
                tile: String::new(),
            };
            let blockers: Vec<Stub> = all_stubs.iter().chain(shield_stubs.iter()).cloned().collect();
            let stub = ring_stub(self, &lower, false, &blockers, &wanted).map_err(|_| Error::Route {
                net: a.clone(),
                cause: format!(
                    "it is kept apart from {b} by a shield on {}, and no ring edge of the lower row along channel {} has room for the shield's stub",
                    self.ground,
                    self.channel()
                ),
            })?;
            shield.x0 = shield.x0.min(stub.x - PAD / 2);
            shield.x1 = shield.x1.max(stub.x + PAD / 2);
            let short =
                crate::geom::snap_up((rule::area::MN_D + LINE_WIDTH - 1) / LINE_WIDTH) - (shield.x1 - shield.x0);
            if short > 0 {
                shield.x1 += short;
            }
            shield_stubs.push(stub);
        }
        let tracks = slots
            .values()
            .copied()
            .chain(shields.iter().map(|s| s.slot))
            .max()
            .map_or(0, |m| m + 1) as i64;

        // channel height from the pins, the tracks and the rules across it
        let lower_top = lower
            .iter()
            .map(|t| t.cell.bbox(leaves).map(|b| t.rect(&b).y1))
            .collect::<Result<Vec<i64>>>()?
            .into_iter()
            .max()
            .unwrap_or(0);
        let upper_bottom = upper
            .iter()
            .map(|t| t.cell.bbox(leaves).map(|b| t.rect(&b).y0))
            .collect::<Result<Vec<i64>>>()?
            .into_iter()
            .min()
            .unwrap_or(0);
        let first_track = lower_top + rule::MN_B + LINE_WIDTH / 2;
        let last_track = first_track + (tracks - 1).max(0) * LINE_PITCH;
        let mut lift = last_track + LINE_WIDTH / 2 + rule::MN_B - upper_bottom;
        for (_, value, low, high) in row_gap(&lower, &upper, leaves)? {
            lift = lift.max(low + value - high);
        }
        let lift = crate::geom::snap_up(lift) + extra;
        for tile in upper.iter_mut() {
            tile.origin = tile.origin.shifted(0, lift);
        }
        for stub in all_stubs.iter_mut().filter(|s| s.upper) {
            stub.from += lift;
        }
        share_edges(&mut lower);
        share_edges(&mut upper);

        let mut cell = Cell::new(&self.name);
        let slot_y = |slot: usize| first_track + slot as i64 * LINE_PITCH;

        // stubs on Metal2, with a Via2 on each Metal3 pin and each track
        let landings = all_stubs.iter().map(|stub| (stub, slot_y(slots[&stub.net]))).chain(
            shield_stubs
                .iter()
                .zip(&shields)
                .map(|(stub, shield)| (stub, slot_y(shield.slot))),
        );
        // a stub of the same net within a via pitch of one already landed shares its Via2,
        // because two Via2 closer than that overlap or break Vn.b
        let mut landed: Vec<(i64, i64)> = Vec::new();
        for (stub, y) in landings {
            cell.rect(
                METAL2,
                Rect::new(
                    stub.x - LINE_WIDTH / 2,
                    stub.from.min(y) - PAD / 2,
                    stub.x + LINE_WIDTH / 2,
                    stub.from.max(y) + PAD / 2,
                ),
            );
            match stub.level {
                1 => cell.rect(
                    VIA1,
                    Rect::centred(Point::new(stub.x, stub.from), rule::V1_A, rule::V1_A),
                ),
                3 => cell.rect(
                    VIA2,
                    Rect::centred(Point::new(stub.x, stub.from), rule::VN_A, rule::VN_A),
                ),
                _ => {}
            }
            let (layer, rect) = land(&mut landed, stub.x, y);
            cell.rect(layer, rect);
        }

        // one Metal3 track per net with the pin of a port, then the shields
        let mut track_rects: Vec<(String, Rect)> = Vec::new();
        for (net, reach) in &reaches {
            let y = slot_y(slots[net]);
            let rect = Rect::new(reach.x0, y - LINE_WIDTH / 2, reach.x1, y + LINE_WIDTH / 2);
            if let Some((x0, x1)) = reach.pin {
                cell.pin(net, M3, Rect::new(x0, rect.y0, x1, rect.y1), PortUse::Signal);
            }
            track_rects.push((net.clone(), rect));
            cell.rect(METAL3, rect);
        }
        for shield in &shields {
            let y = slot_y(shield.slot);
            let rect = Rect::new(shield.x0, y - LINE_WIDTH / 2, shield.x1, y + LINE_WIDTH / 2);
            track_rects.push((self.ground.clone(), rect));
            cell.rect(METAL3, rect);
        }
        for (i, (a, ra)) in track_rects.iter().enumerate() {
            for (b, rb) in &track_rects[i + 1..] {
                let apart = ra.grown(rule::MN_B);
                if ra.y0 == rb.y0 && apart.overlaps(rb) {
                    return Err(Error::Route {
                        net: a.to_string(),
                        cause: format!(
                            "its track meets the track of {b} on Metal3 in channel {}",
                            self.channel()
                        ),
                    });
                }
            }
        }
        for (a, b) in &self.symmetric {
            if let (Some(sa), Some(sb)) = (spans.get(a), spans.get(b)) {
                if sa.1 > 0 || sb.0 < 0 || sa.1 + sb.0 != 0 {
                    return Err(Error::Route {
                        net: a.clone(),
                        cause: format!(
                            "its track is no mirror image of the track of {b} about the axis of channel {}",
                            self.channel()
                        ),
                    });
                }
            }
        }

        // supply straps along each row's outer edge, joined to every ring's far side
        for (row, supply, usage, upper_row) in [
            (&lower, &self.ground, PortUse::Ground, false),
            (&upper, &self.power, PortUse::Power, true),
        ] {
            if row.is_empty() {
                continue;
            }
            let far = |t: &Placed| {
                let o = t.ring_outer();
                if upper_row {
                    Rect::new(o.x0, o.y1 - t.ring.width, o.x1, o.y1)
                } else {
                    Rect::new(o.x0, o.y0, o.x1, o.y0 + t.ring.width)
                }
            };
            let line = if upper_row {
                row.iter().map(|t| far(t).y1).max().unwrap()
            } else {
                row.iter().map(|t| far(t).y0).min().unwrap()
            };
            let x0 = row.iter().map(|t| t.ring_outer().x0).min().unwrap();
            let x1 = row.iter().map(|t| t.ring_outer().x1).max().unwrap();
            let strap = if upper_row {
                Rect::new(x0, line - STRAP_WIDTH, x1, line)
            } else {
                Rect::new(x0, line, x1, line + STRAP_WIDTH)
            };
            cell.rect(METAL2, strap);
            // a pin at each end, where a block beside this one joins the strap
            let length = PORT_LENGTH.max(STRAP_WIDTH);
            cell.pin(
                supply,
                M2,
                Rect::new(strap.x0, strap.y0, strap.x0 + length, strap.y1),
                usage,
            );
            cell.pin(
                supply,
                M2,
                Rect::new(strap.x1 - length, strap.y0, strap.x1, strap.y1),
                usage,
            );
            for tile in row.iter() {
                let side = far(tile);
                cell.rect(METAL2, side);

                // Via1 on a grid of the block, so that bars over a shared corner put theirs on one place,
                // and clear of the tile's own Via1
                let own: Vec<Rect> = tile
                    .cell
                    .shapes
                    .iter()
                    .filter(|(layer, _)| *layer == VIA1)
                    .map(|(_, rect)| tile.rect(rect).grown(rule::V1_B))
                    .collect();
                let y = side.centre().y;
                let first = (side.x0 + rule::V1_A).div_euclid(VIA_PITCH) * VIA_PITCH + VIA_PITCH;
                let mut x = first;
                while x + rule::V1_A <= side.x1 {
                    let via = Rect::centred(Point::new(x, y), rule::V1_A, rule::V1_A);
                    if !own.iter().any(|r| r.overlaps(&via)) {
                        cell.rect(VIA1, via);
                    }
                    x += VIA_PITCH;
                }
                for x0 in [side.x0, side.x1 - DROP_WIDTH] {
                    let drop = if upper_row {
                        Rect::new(x0, side.y1, x0 + DROP_WIDTH, strap.y0)
                    } else {
                        Rect::new(x0, strap.y1, x0 + DROP_WIDTH, side.y0)
                    };
                    if drop.height() > 0 {
                        cell.rect(METAL2, drop);
                    }
                }
            }
        }

        // tiles as subcells
        for tile in lower.into_iter().chain(upper) {
            let placement = tile.placement();
            cell.place_cell(tile.cell, placement);
        }

        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::names;

    fn block(symmetric: &[(&str, &str)]) -> Block {
        Block {
            symmetric: symmetric.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect(),
            ..Block::new("test_block", &[], vec![], vec![])
        }
    }

    fn stub(net: &str, x: i64, upper: bool) -> Stub {
        Stub {
            net: net.into(),
            x,
            from: if upper { 10_000 } else { 0 },
            level: 3,
            upper,
            tile: if upper { "T_UP".into() } else { "T_LOW".into() },
        }
    }

    #[test]
    fn stubs_within_a_via_pitch_share_one_via_in_either_order() {
        for (first, second) in [(43_795, 43_805), (43_805, 43_795)] {
            let mut landed = Vec::new();
            assert_eq!(land(&mut landed, first, 53_710).0, VIA2);
            let (layer, bar) = land(&mut landed, second, 53_710);
            assert_eq!(layer, METAL2);
            assert_eq!((bar.x0, bar.x1), (43_795 - LINE_WIDTH / 2, 43_805 + LINE_WIDTH / 2));
        }
    }

    #[test]
    fn stubs_a_via_pitch_apart_or_on_other_tracks_get_their_own_vias() {
        let pitch = rule::VN_A + rule::VN_B;
        let mut landed = Vec::new();
        assert_eq!(land(&mut landed, 0, 0).0, VIA2);
        assert_eq!(land(&mut landed, pitch, 0).0, VIA2);
        assert_eq!(land(&mut landed, 2 * pitch - 5, 0).0, METAL2);
        assert_eq!(land(&mut landed, 0, LINE_PITCH).0, VIA2);
    }

    #[test]
    fn gap_just_under_the_rule_names_it() {
        let substrate = rule::PSD_B + 2 * rule::PSD_C;
        assert!(check_gap(TapKind::Substrate, "A", "B", substrate).is_ok());
        let error = check_gap(TapKind::Substrate, "A", "B", substrate - 5)
            .unwrap_err()
            .to_string();
        assert!(error.contains("under 670 nm that pSD.b needs"), "{error}");

        let well = rule::NW_B + 2 * rule::NW_C1;
        assert!(check_gap(TapKind::Well, "A", "B", well).is_ok());
        let error = check_gap(TapKind::Well, "A", "B", well - 5).unwrap_err().to_string();
        assert!(error.contains("NW.b"), "{error}");
    }

    #[test]
    fn gap_under_several_rules_names_the_largest() {
        let error = check_gap(TapKind::Substrate, "A", "B", 100).unwrap_err().to_string();
        assert!(
            error.contains("pSD.b") && error.contains("tiles A and B stand 100 nm apart"),
            "{error}"
        );
    }

    #[test]
    fn lower_stub_takes_the_lower_track_in_either_order() {
        for (low, high) in [("P", "Q"), ("Q", "P")] {
            let stubs = [stub(low, 0, false), stub(high, 200, true)];
            let order = order_tracks(&block(&[]), &stubs, &names(&["P", "Q"])).unwrap();
            assert!(order[low] < order[high], "{low} below {high}: {order:?}");
        }
    }

    #[test]
    fn far_apart_stubs_take_tracks_by_name() {
        let stubs = [stub("Q", 0, false), stub("P", 5_000, true)];
        let order = order_tracks(&block(&[]), &stubs, &names(&["P", "Q"])).unwrap();
        assert_eq!((order["P"], order["Q"]), (0, 1));
    }

    #[test]
    fn crossed_stubs_find_no_track() {
        let stubs = [
            stub("A", 0, false),
            stub("B", 0, true),
            stub("B", 3_000, false),
            stub("A", 3_000, true),
        ];
        let error = order_tracks(&block(&[]), &stubs, &names(&["A", "B"]))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("net A cannot be connected: no free track in channel test_block_channel"),
            "{error}"
        );
    }

    #[test]
    fn stubs_of_one_row_too_close_meet() {
        let stubs = [stub("A", 0, false), stub("B", LINE_PITCH - 5, false)];
        let error = order_tracks(&block(&[]), &stubs, &names(&["A", "B"]))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("meets the stub of B") && error.contains("on Metal2"),
            "{error}"
        );
        let stubs = [stub("A", 0, false), stub("B", LINE_PITCH, false)];
        assert!(order_tracks(&block(&[]), &stubs, &names(&["A", "B"])).is_ok());
    }

    fn kept_apart(pairs: &[(&str, &str, Between)]) -> Block {
        Block {
            apart: pairs.iter().map(|(a, b, between)| Apart::new(a, b, *between)).collect(),
            ..block(&[])
        }
    }

    /// Track order and reach of each net from (net, track, x0, x1).
    fn tracks(list: &[(&str, usize, i64, i64)]) -> (BTreeMap<String, usize>, BTreeMap<String, Reach>) {
        let order = list
            .iter()
            .map(|(net, track, _, _)| (net.to_string(), *track))
            .collect();
        let reaches = list
            .iter()
            .map(|(net, _, x0, x1)| {
                (
                    net.to_string(),
                    Reach {
                        x0: *x0,
                        x1: *x1,
                        pin: None,
                    },
                )
            })
            .collect();
        (order, reaches)
    }

    fn shield(slot: usize, x0: i64, x1: i64, nets: (&str, &str)) -> Shield {
        Shield {
            slot,
            x0,
            x1,
            nets: (nets.0.into(), nets.1.into()),
        }
    }

    #[test]
    fn adjacent_tracks_alongside_get_a_spare_track_between() {
        let (order, reaches) = tracks(&[("P", 0, 0, 10_000), ("Q", 1, 5_000, 20_000), ("R", 2, 0, 20_000)]);
        for (a, b) in [("P", "Q"), ("Q", "P")] {
            let (slots, shields) = separate(&kept_apart(&[(a, b, Between::Spare)]), &order, &reaches).unwrap();
            assert_eq!((slots["P"], slots["Q"], slots["R"]), (0, 2, 3), "{a} apart from {b}");
            assert!(shields.is_empty());
        }

        // a track between them already keeps P and R apart
        let (slots, _) = separate(&kept_apart(&[("P", "R", Between::Spare)]), &order, &reaches).unwrap();
        assert_eq!((slots["P"], slots["Q"], slots["R"]), (0, 1, 2));
    }

    #[test]
    fn tracks_that_meet_end_to_end_stay_where_they_are() {
        let (order, reaches) = tracks(&[("P", 0, 0, 10_000), ("Q", 1, 10_000, 20_000)]);
        for between in [Between::Spare, Between::Shield] {
            let (slots, shields) = separate(&kept_apart(&[("P", "Q", between)]), &order, &reaches).unwrap();
            assert_eq!((slots["P"], slots["Q"]), (0, 1));
            assert!(shields.is_empty());
        }

        // 5 nm alongside is alongside
        let (order, reaches) = tracks(&[("P", 0, 0, 10_005), ("Q", 1, 10_000, 20_000)]);
        let (slots, shields) = separate(&kept_apart(&[("P", "Q", Between::Shield)]), &order, &reaches).unwrap();
        assert_eq!((slots["P"], slots["Q"]), (0, 2));
        assert_eq!(shields, vec![shield(1, 10_000, 10_005, ("P", "Q"))]);
    }

    #[test]
    fn shield_lies_over_the_common_stretch() {
        // IBIAS and N2 have a short track between them, N2 and OUT none
        let (order, reaches) = tracks(&[
            ("IBIAS", 0, -5_000, 64_000),
            ("INN", 1, 0, 3_000),
            ("N2", 2, 1_000, 130_000),
            ("OUT", 3, 50_000, 200_000),
        ]);
        let block = kept_apart(&[("N2", "OUT", Between::Shield), ("N2", "IBIAS", Between::Shield)]);
        let (slots, shields) = separate(&block, &order, &reaches).unwrap();
        assert_eq!((slots["IBIAS"], slots["INN"], slots["N2"], slots["OUT"]), (0, 2, 3, 5));
        assert_eq!(
            shields,
            vec![
                shield(1, 1_000, 64_000, ("N2", "IBIAS")),
                shield(4, 50_000, 130_000, ("N2", "OUT"))
            ]
        );
    }

    #[test]
    fn pairs_that_want_one_place_share_a_shield() {
        let (order, reaches) = tracks(&[("A", 0, 0, 100_000), ("B", 1, 0, 30_000), ("C", 2, 60_000, 100_000)]);
        let block = kept_apart(&[
            ("A", "B", Between::Shield),
            ("C", "A", Between::Shield),
            ("A", "C", Between::Spare),
        ]);
        let (slots, shields) = separate(&block, &order, &reaches).unwrap();
        assert_eq!((slots["A"], slots["B"], slots["C"]), (0, 2, 3));
        assert_eq!(shields, vec![shield(1, 0, 100_000, ("A", "B"))]);
    }

    #[test]
    fn nets_that_cannot_be_kept_apart_are_named() {
        let (order, reaches) = tracks(&[("N1", 0, -9_000, 0), ("N2", 0, 0, 9_000), ("OUT", 1, 0, 9_000)]);
        let error =
            |pairs: &[(&str, &str, Between)]| separate(&kept_apart(pairs), &order, &reaches).unwrap_err().to_string();
        let text = error(&[("N1", "N2", Between::Spare)]);
        assert!(
            text.contains("net N1 cannot be connected: it is kept apart from N2, and the two share one track"),
            "{text}"
        );
        let text = error(&[("N2", "OUTX", Between::Shield)]);
        assert!(
            text.contains("net N2 cannot be connected: it is kept apart from OUTX, and OUTX has no track in channel test_block_channel"),
            "{text}"
        );
        let text = error(&[("N3", "OUT", Between::Shield)]);
        assert!(
            text.contains("net N3") && text.contains("from OUT, and N3 has no track"),
            "{text}"
        );
        let text = error(&[("OUT", "OUT", Between::Spare)]);
        assert!(text.contains("keeps it apart from itself"), "{text}");
    }

    #[test]
    fn symmetric_nets_share_a_track() {
        let stubs = [
            stub("INN", -1_020, false),
            stub("INP", 1_020, false),
            stub("TAIL", 0, false),
        ];
        let order = order_tracks(&block(&[("INN", "INP")]), &stubs, &names(&["INN", "INP", "TAIL"])).unwrap();
        assert_eq!(order["INN"], order["INP"]);
        assert_ne!(order["INN"], order["TAIL"]);
    }
}
