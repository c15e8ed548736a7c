// ----------------------------------------------------------------------------
// cap_array.rs    MIM capacitor arrays in a p-tap ring
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, PortUse};
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Orientation, Placement, Point, Rect};
use crate::leaf::{Leaf, LeafRequest};
use crate::netlist::{Capacitor, Circuit};
use crate::prim::guard_ring::{GuardRing, RingMetal, TapKind};
use crate::prim::unit_array::RING_CLEARANCE;
use crate::prim::{made, Primitive};
use crate::tech::{
    rule, Layer, M3, M4, METAL2, METAL3, METAL4, METAL5, MIM, TM1, TM2, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA1,
    VIA2, VIA3, VIA4,
};

/// Groups A and B of `units` cap_cmim units each in two rows, ABBA over
/// BAAB, with a common bottom plate, inside a ring of dummy units whose
/// plates are both on `dummy`, and a p-tap ring on `dummy` around it.
/// Without `top_b` the array holds group A alone, which has no ratio to
/// hold, in a core of units with no dummy ring, inside the p-tap ring alone.
/// `dummy` is then no port, since no device lies on it, and the ring reaches
/// it through the supply strap of the block.
#[derive(Clone, Debug)]
pub struct CapArray {
    pub name: String,
    pub w: i64,
    pub l: i64,
    /// Units per group.
    pub units: usize,
    pub top_a: String,
    /// Top plate net of group B, or None for one group.
    pub top_b: Option<String>,
    pub bottom: String,
    pub dummy: String,
}

// ---------------------------------------------------------------- drawing rules

/// Width of the outer band of the dummy ring that holds TopVia1.
const BAND: i64 = 2_000;
const STRAP: i64 = 600;
const TOP_LINE: i64 = rule::TM2_A;
const TOP_SPACE: i64 = rule::TM2_B;
const VIA4_PITCH: i64 = 500;
const PIN_REACH: i64 = 2_000;

/// Metal3 pins of one group, which the block router reaches from above.
const PIN_WIDTH: i64 = 300;
const PIN_HEIGHT: i64 = 1_000;
const PIN_PITCH: i64 = 3_000;

impl CapArray {
    pub fn validate(&self) -> Result<()> {
        self.unit("C").validate()?;
        match self.top_b {
            Some(_) if self.units == 0 || !self.units.is_multiple_of(4) => {
                return Err(Error::Description(format!(
                    "CapArray {} needs a multiple of 4 units per group for ABBA over BAAB, not {}",
                    self.name, self.units
                )));
            }
            None if self.units == 0 => {
                return Err(Error::Description(format!(
                    "CapArray {} needs at least one unit",
                    self.name
                )));
            }
            _ => {}
        }
        let nets = self.nets();
        for (i, net) in nets.iter().enumerate() {
            if nets[i + 1..].contains(net) {
                let count = if self.top_b.is_some() { "four" } else { "three" };
                return Err(Error::Description(format!(
                    "CapArray {} needs {count} distinct nets",
                    self.name
                )));
            }
        }
        Ok(())
    }

    fn unit(&self, name: &str) -> Capacitor {
        Capacitor {
            name: name.into(),
            w: self.w,
            l: self.l,
            top: String::new(),
            bottom: String::new(),
        }
    }

    fn nets(&self) -> Vec<&str> {
        let mut nets = vec![self.top_a.as_str()];
        nets.extend(self.top_b.as_deref());
        nets.extend([self.bottom.as_str(), self.dummy.as_str()]);
        nets
    }

    /// The nets, less the dummy net of one group, where it has no device.
    /// Its ring reaches that net through the block's strap.
    fn ports(&self) -> Vec<&str> {
        let mut ports = self.nets();
        if self.top_b.is_none() {
            ports.pop();
        }
        ports
    }

    fn groups(&self) -> Vec<(&'static str, &String)> {
        let mut groups = vec![("CA", &self.top_a)];
        groups.extend(self.top_b.iter().map(|top| ("CB", top)));
        groups
    }

    /// Rows and columns of one group's core, as near square as whole rows
    /// allow and never taller than wide: the square root of the count
    /// rounded up gives the columns, and as many rows as that count needs.
    /// Rows fill from the top, so only the lowest row may be short, and its
    /// empty sites at the right end stay empty. 10 units stand in 3 rows of 4.
    fn core(&self) -> (usize, usize) {
        let mut columns = 1;
        while columns * columns < self.units {
            columns += 1;
        }
        (self.units.div_ceil(columns), columns)
    }

    /// Dummies of two groups' ring, around a core of two rows.
    fn ring_dummies(&self) -> usize {
        match self.top_b {
            Some(_) => 2 * (self.units + 2) + 4,
            None => 0,
        }
    }

    fn upper(&self) -> Vec<bool> {
        (0..self.units).map(|k| k % 4 == 0 || k % 4 == 3).collect()
    }
}

// ---------------------------------------------------------------- grid ------

/// Rows and columns of unit sites centred on the origin, with the plates of the leaf.
struct Grid {
    columns: usize,
    rows: usize,
    pitch_x: i64,
    pitch_y: i64,
    body: Rect,
    bottom_plate: Rect,
    top_plate: Rect,
}

impl Grid {
    fn new(leaf: &Leaf, rows: usize, columns: usize) -> Result<Grid> {
        let body = leaf.extent(&MIM)?;
        let bottom_plate = leaf.extent(&METAL5)?;
        let top_plate = leaf.extent(&TOPMETAL1)?;

        // unit pitch from the plate spaces, even so that centres stay on the grid
        let pitch_x = (bottom_plate.width() + rule::MN_F).max(top_plate.width() + rule::TM1_B);
        let pitch_y = (bottom_plate.height() + rule::MN_F).max(top_plate.height() + rule::TM1_B);
        Ok(Grid {
            columns,
            rows,
            pitch_x: snap_up(pitch_x + crate::tech::GRID) / 10 * 10,
            pitch_y: snap_up(pitch_y + crate::tech::GRID) / 10 * 10,
            body,
            bottom_plate,
            top_plate,
        })
    }

    fn x(&self, k: usize) -> i64 {
        (2 * k as i64 - (self.columns as i64 - 1)) * self.pitch_x / 2
    }

    fn y(&self, j: usize) -> i64 {
        (2 * j as i64 - (self.rows as i64 - 1)) * self.pitch_y / 2
    }

    /// A rectangle of the leaf in the unit at column k and row j.
    fn at(&self, k: usize, j: usize, r: &Rect) -> Rect {
        r.shifted(self.x(k) - self.body.centre().x, self.y(j) - self.body.centre().y)
    }

    /// Bottom plates of every site.
    fn plates(&self) -> Rect {
        self.at(0, 0, &self.bottom_plate)
            .union(&self.at(self.columns - 1, self.rows - 1, &self.bottom_plate))
    }

    /// Outer edge of the dummy ring's band.
    fn outer(&self) -> Rect {
        self.plates().grown(BAND)
    }
}

// ---------------------------------------------------------------- primitive -

impl Primitive for CapArray {
    fn circuit(&self) -> Result<Circuit> {
        self.validate()?;
        let mut circuit = Circuit::new(&self.name, &self.ports());
        for (label, top) in self.groups() {
            for index in 0..self.units {
                circuit.capacitors.push(Capacitor {
                    top: top.clone(),
                    bottom: self.bottom.clone(),
                    ..self.unit(&format!("{label}{}", index + 1))
                });
            }
        }
        for index in 0..self.ring_dummies() {
            circuit.capacitors.push(Capacitor {
                top: self.dummy.clone(),
                bottom: self.dummy.clone(),
                ..self.unit(&format!("CD{}", index + 1))
            });
        }
        Ok(circuit)
    }

    fn leaf_requests(&self) -> Vec<LeafRequest> {
        vec![LeafRequest::sized("cmim", self.w, self.l)]
    }

    fn layout(&self, leaves: &BTreeMap<String, Leaf>, leaf_names: &[String]) -> Result<Cell> {
        self.validate()?;
        let leaf = made(leaves, &leaf_names[0])?;
        let mut cell = Cell::new(&self.name);
        match &self.top_b {
            Some(top_b) => {
                let grid = Grid::new(leaf, 4, self.units + 2)?;
                place_units(&mut cell, leaf, &grid, |_, _| true);

                // common bottom plate of the core
                cell.rect(
                    METAL5,
                    grid.at(1, 1, &grid.bottom_plate)
                        .union(&grid.at(self.units, 2, &grid.bottom_plate)),
                );

                let ring_metal = dummy_ring(&mut cell, &grid)?;
                self.two_groups(&mut cell, &grid, &ring_metal, top_b);

                // dummy net on the ring's lower band
                let outer = grid.outer();
                cell.pin(
                    &self.dummy,
                    TM1,
                    Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + BAND),
                    PortUse::Ground,
                );
            }
            None => self.one_group(&mut cell, leaf)?,
        }
        cell.normalise(leaves)?;
        cell.check_grid()?;
        Ok(cell)
    }
}

/// The leaf at every site of the grid that `used` takes, centred on its grid point.
fn place_units(cell: &mut Cell, leaf: &Leaf, grid: &Grid, used: impl Fn(usize, usize) -> bool) {
    for j in 0..grid.rows {
        for k in 0..grid.columns {
            if !used(k, j) {
                continue;
            }
            let origin = Point::new(grid.x(k) - grid.body.centre().x, grid.y(j) - grid.body.centre().y);
            cell.place(
                leaf,
                Placement {
                    origin,
                    orientation: Orientation::R0,
                },
            );
        }
    }
}

// ------------------------------------------------------------ dummy ring ----

/// Dummy ring on Metal5 and TopMetal1 and the p-tap ring around it.
fn dummy_ring(cell: &mut Cell, grid: &Grid) -> Result<RingMetal> {
    let columns = grid.columns;
    let outer = grid.outer();

    // dummy ring on Metal5 and TopMetal1, stitched by TopVia1 in its outer band
    for (layer, plate) in [(METAL5, grid.bottom_plate), (TOPMETAL1, grid.top_plate)] {
        let low = grid.at(0, 0, &plate).y1;
        let high = grid.at(0, 3, &plate).y0;
        let left = grid.at(0, 0, &plate).x1;
        let right = grid.at(columns - 1, 0, &plate).x0;
        cell.rect(layer, Rect::new(outer.x0, outer.y0, outer.x1, low));
        cell.rect(layer, Rect::new(outer.x0, high, outer.x1, outer.y1));
        cell.rect(layer, Rect::new(outer.x0, low, left, high));
        cell.rect(layer, Rect::new(right, low, outer.x1, high));
    }
    let via_pitch = 2 * rule::TV1_A;
    let band_centre = BAND / 2;
    let mut cuts: Vec<Point> = Vec::new();
    let along = |from: i64, to: i64| -> Vec<i64> {
        let count = (to - from) / via_pitch + 1;
        let start = from + ((to - from) - (count - 1) * via_pitch) / 2 / 5 * 5;
        (0..count).map(|i| start + i * via_pitch).collect()
    };
    for x in along(outer.x0 + band_centre, outer.x1 - band_centre) {
        cuts.push(Point::new(x, outer.y0 + band_centre));
        cuts.push(Point::new(x, outer.y1 - band_centre));
    }
    for y in along(outer.y0 + band_centre + via_pitch, outer.y1 - band_centre - via_pitch) {
        cuts.push(Point::new(outer.x0 + band_centre, y));
        cuts.push(Point::new(outer.x1 - band_centre, y));
    }
    for cut in cuts {
        cell.rect(TOPVIA1, Rect::centred(cut, rule::TV1_A, rule::TV1_A));
    }

    // p-tap ring around the array, joined to the dummy ring in metal at its corners
    let ring = GuardRing::around(TapKind::Substrate, outer.grown(RING_CLEARANCE));
    let ring_metal = ring.draw(cell)?;
    for side in ring.sides() {
        cell.rect(METAL5, side);
    }
    cell.rect(
        METAL5,
        Rect::new(ring_metal.inner.x0, ring_metal.inner.y0, outer.x0, ring_metal.inner.y1),
    );
    cell.rect(
        METAL5,
        Rect::new(outer.x1, ring_metal.inner.y0, ring_metal.inner.x1, ring_metal.inner.y1),
    );
    cell.rect(METAL5, Rect::new(outer.x0, ring_metal.inner.y0, outer.x1, outer.y0));
    cell.rect(METAL5, Rect::new(outer.x0, outer.y1, outer.x1, ring_metal.inner.y1));
    let half = ring.width / 2;
    for corner in [
        Point::new(ring_metal.outer.x0 + half, ring_metal.outer.y0 + half),
        Point::new(ring_metal.outer.x1 - half, ring_metal.outer.y0 + half),
        Point::new(ring_metal.outer.x0 + half, ring_metal.outer.y1 - half),
        Point::new(ring_metal.outer.x1 - half, ring_metal.outer.y1 - half),
    ] {
        stack(cell, corner);
    }
    Ok(ring_metal)
}

// ------------------------------------------------------------ two groups ----

impl CapArray {
    fn two_groups(&self, cell: &mut Cell, grid: &Grid, ring_metal: &RingMetal, top_b: &str) {
        let columns = grid.columns;
        let outer = grid.outer();
        let core = grid
            .at(1, 1, &grid.bottom_plate)
            .union(&grid.at(self.units, 2, &grid.bottom_plate));

        // bottom plate down to a Metal4 strap along the axis, out at both sides
        let strap = Rect::new(
            ring_metal.outer.x0 - PIN_REACH,
            -STRAP / 2,
            ring_metal.outer.x1 + PIN_REACH,
            STRAP / 2,
        );
        cell.rect(METAL4, strap);
        let mut x = core.x0 + VIA4_PITCH;
        while x + VIA4_PITCH <= core.x1 {
            cell.rect(VIA4, Rect::centred(Point::new(x, 0), rule::VN_A, rule::VN_A));
            x += VIA4_PITCH;
        }
        let ends = [ring_metal.outer.x0, ring_metal.outer.x1];
        cell.pin(
            &self.bottom,
            M4,
            Rect::new(strap.x0, strap.y0, ends[0], strap.y1),
            PortUse::Signal,
        );
        cell.pin(
            &self.bottom,
            M4,
            Rect::new(ends[1], strap.y0, strap.x1, strap.y1),
            PortUse::Signal,
        );

        // top plates of the upper row to two TopMetal2 lines, lower row by point image
        let pattern = self.upper();
        let row_y = grid.y(2);
        let offset = (TOP_LINE + TOP_SPACE) / 2 + TOP_LINE / 2;
        let lines = [
            (true, self.top_a.as_str(), row_y + offset),
            (false, top_b, row_y - offset),
        ];
        let spine = [(self.top_a.as_str(), grid.x(0)), (top_b, grid.x(columns - 1))];
        let spine_x: BTreeMap<&str, i64> = spine.into_iter().collect();
        let mut upper: Vec<(Layer, Rect)> = Vec::new();
        for (is_a, net, y) in lines {
            let vias: Vec<i64> = (1..=self.units)
                .filter(|k| pattern[k - 1] == is_a)
                .map(|k| grid.x(k))
                .collect();
            for x in &vias {
                upper.push((TOPVIA2, Rect::centred(Point::new(*x, y), rule::TV2_A, rule::TV2_A)));
            }
            let reach = rule::TV2_A / 2 + rule::TV2_D;
            let x0 = (vias.iter().min().unwrap() - reach).min(spine_x[net] - TOP_LINE / 2);
            let x1 = (vias.iter().max().unwrap() + reach).max(spine_x[net] + TOP_LINE / 2);
            upper.push((TOPMETAL2, Rect::new(x0, y - TOP_LINE / 2, x1, y + TOP_LINE / 2)));
        }
        for (layer, rect) in &upper {
            cell.rect(*layer, *rect);
            cell.rect(*layer, Rect::new(-rect.x1, -rect.y1, -rect.x0, -rect.y0));
        }

        // spines on TopMetal2 at the dummy columns, A leaving at the top and B at the bottom
        let a_low = -(row_y - offset) - TOP_LINE / 2;
        let a_top = ring_metal.outer.y1 + PIN_REACH;
        let a = Rect::new(grid.x(0) - TOP_LINE / 2, a_low, grid.x(0) + TOP_LINE / 2, a_top);
        let b = Rect::new(-a.x1, -a.y1, -a.x0, -a.y0);
        for (net, spine) in [(self.top_a.as_str(), a), (top_b, b)] {
            cell.rect(TOPMETAL2, spine);
            let pin = if spine.y1 > outer.y1 {
                Rect::new(spine.x0, ring_metal.outer.y1, spine.x1, spine.y1)
            } else {
                Rect::new(spine.x0, spine.y0, spine.x1, ring_metal.outer.y0)
            };
            cell.pin(net, TM2, pin, PortUse::Signal);
        }
    }
}

// ---------------------------------------------------------------- one group -

impl CapArray {
    fn one_group(&self, cell: &mut Cell, leaf: &Leaf) -> Result<()> {
        let (rows, columns) = self.core();
        let grid = Grid::new(leaf, rows, columns)?;
        let short = self.units - (rows - 1) * columns;
        let count = |j: usize| if j == 0 { short } else { columns };
        place_units(cell, leaf, &grid, |k, j| k < count(j));

        // common bottom plate: the full rows, and the lowest row up to its last unit
        let plate = grid.bottom_plate;
        let top_row = grid
            .at(0, rows - 1, &plate)
            .union(&grid.at(columns - 1, rows - 1, &plate));
        let full = grid.at(0, 1.min(rows - 1), &plate).union(&top_row);
        cell.rect(METAL5, full);
        let lowest = grid.at(0, 0, &plate).union(&grid.at(short - 1, 0, &plate));
        cell.rect(
            METAL5,
            Rect::new(lowest.x0, lowest.y0, lowest.x1, full.y0.max(lowest.y1)),
        );

        // p-tap ring around the core
        let plates = grid.plates();
        let ring = GuardRing::around(TapKind::Substrate, plates.grown(RING_CLEARANCE));
        let ring_metal = ring.draw(cell)?;

        // bottom plate to a Metal4 strap through Via4 in the top row's outer rim
        let rim = grid.bottom_plate.y1 - grid.body.y1;
        let strap_y = top_row.y1 - snap_down(rim / 2);
        let strap = Rect::new(top_row.x0, strap_y - STRAP / 2, top_row.x1, strap_y + STRAP / 2);
        cell.rect(METAL4, strap);
        let mut x = top_row.x0 + VIA4_PITCH;
        while x + VIA4_PITCH <= top_row.x1 {
            cell.rect(VIA4, Rect::centred(Point::new(x, strap_y), rule::VN_A, rule::VN_A));
            x += VIA4_PITCH;
        }

        // top plates to one TopMetal2 line per row, joined by a spine left of the centre
        let top_x = -PIN_PITCH / 2;
        let reach = rule::TV2_A / 2 + rule::TV2_D;
        for j in 0..rows {
            let y = grid.y(j);
            for k in 0..count(j) {
                cell.rect(
                    TOPVIA2,
                    Rect::centred(Point::new(grid.x(k), y), rule::TV2_A, rule::TV2_A),
                );
            }
            let x0 = (grid.x(0) - reach).min(top_x - TOP_LINE / 2);
            let x1 = (grid.x(count(j) - 1) + reach).max(top_x + TOP_LINE / 2);
            cell.rect(TOPMETAL2, Rect::new(x0, y - TOP_LINE / 2, x1, y + TOP_LINE / 2));
        }
        let spine_low = grid.y(0) - TOP_LINE / 2;

        // drop above the core, clear of the top plates and the bottom plate, its pin beyond the ring
        let tm1_pad = rule::TM1_A
            .max(rule::TV2_A + 2 * rule::TV2_C)
            .max(rule::TV1_A + 2 * rule::TV1_D);
        let m5_pad = metal_pad().max(rule::TV1_A + 2 * rule::TV1_C);
        let m4_pad = metal_pad();
        let half = reach.max(tm1_pad / 2).max(m5_pad / 2);
        let drop_y = (plates.y1 + rule::TM1_B + tm1_pad / 2)
            .max(plates.y1 + rule::MN_F + m5_pad / 2)
            .max(ring_metal.outer.y1 + PIN_HEIGHT - half);
        let top = drop_y + half;
        // Via3 as low in the pin as its enclosure allows, so the Metal4 pad stays short
        let via3_y = drop_y.max(top - PIN_HEIGHT + rule::VN_C1 + rule::VN_A / 2);
        let pin = |x: i64| Rect::new(x - PIN_WIDTH / 2, top - PIN_HEIGHT, x + PIN_WIDTH / 2, top);

        // top plates down from the spine to their Metal3 pin
        let drop = Point::new(top_x, drop_y);
        cell.rect(
            TOPMETAL2,
            Rect::new(top_x - TOP_LINE / 2, spine_low, top_x + TOP_LINE / 2, top),
        );
        cell.rect(TOPVIA2, Rect::centred(drop, rule::TV2_A, rule::TV2_A));
        cell.rect(TOPMETAL1, Rect::centred(drop, tm1_pad, tm1_pad));
        cell.rect(TOPVIA1, Rect::centred(drop, rule::TV1_A, rule::TV1_A));
        cell.rect(METAL5, Rect::centred(drop, m5_pad, m5_pad));
        cell.rect(VIA4, Rect::centred(drop, rule::VN_A, rule::VN_A));
        cell.rect(
            METAL4,
            Rect::new(
                top_x - m4_pad / 2,
                drop_y - m4_pad / 2,
                top_x + m4_pad / 2,
                via3_y + m4_pad / 2,
            ),
        );
        cell.rect(VIA3, Rect::centred(Point::new(top_x, via3_y), rule::VN_A, rule::VN_A));
        cell.pin(&self.top_a, M3, pin(top_x), PortUse::Signal);

        // bottom plate up from the strap on Metal4 to its Metal3 pin
        let bottom_x = PIN_PITCH / 2;
        let riser_top = via3_y + rule::VN_A / 2 + rule::VN_C1;
        cell.rect(
            METAL4,
            Rect::new(bottom_x - STRAP / 2, strap.y0, bottom_x + STRAP / 2, riser_top),
        );
        cell.rect(
            VIA3,
            Rect::centred(Point::new(bottom_x, via3_y), rule::VN_A, rule::VN_A),
        );
        cell.pin(&self.bottom, M3, pin(bottom_x), PortUse::Signal);
        Ok(())
    }
}

// ---------------------------------------------------------------- helpers ---

/// Side of the smallest Metal2 to Metal4 pad over a Via1 to Via4 cut.
fn metal_pad() -> i64 {
    snap_up(integer_sqrt(rule::area::MN_D)).max(rule::VN_A + 2 * rule::VN_C1)
}

/// Via1 to Via4 at one point, with pads of the minimum area between them.
fn stack(cell: &mut Cell, at: Point) {
    let pad = metal_pad();
    cell.rect(VIA1, Rect::centred(at, rule::V1_A, rule::V1_A));
    for (metal, via) in [(METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)] {
        cell.rect(metal, Rect::centred(at, pad, pad));
        cell.rect(via, Rect::centred(at, rule::VN_A, rule::VN_A));
    }
}

fn integer_sqrt(value: i64) -> i64 {
    let mut root = (value as f64).sqrt() as i64;
    while root * root < value {
        root += 1;
    }
    root
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Pin;
    use crate::tech::METAL1;

    fn miller(units: usize) -> CapArray {
        CapArray {
            name: "test_cap_one".into(),
            w: 10_000,
            l: 10_000,
            units,
            top_a: "CZ".into(),
            top_b: None,
            bottom: "OUT".into(),
            dummy: "VSS".into(),
        }
    }

    #[test]
    fn one_group_counts() {
        let array = miller(11);
        assert_eq!(array.core(), (3, 4));
        assert_eq!(array.ring_dummies(), 0);

        let circuit = array.circuit().unwrap();
        assert_eq!(circuit.ports, ["CZ", "OUT"]);
        assert_eq!(circuit.capacitors.len(), 11);
        assert!(circuit
            .capacitors
            .iter()
            .all(|c| c.top == "CZ" && c.bottom == "OUT" && c.name.starts_with("CA")));
    }

    #[test]
    fn one_group_core_is_near_square() {
        for (units, core) in [
            (1, (1, 1)),
            (2, (1, 2)),
            (3, (2, 2)),
            (5, (2, 3)),
            (9, (3, 3)),
            (10, (3, 4)),
            (12, (3, 4)),
            (13, (4, 4)),
            (40, (6, 7)),
        ] {
            let (rows, columns) = miller(units).core();
            assert_eq!((rows, columns), core, "{units} units");
            assert!(rows <= columns && rows * columns >= units && (rows - 1) * columns < units);
        }
    }

    #[test]
    fn empty_group_is_refused() {
        let error = miller(0).circuit().unwrap_err().to_string();
        assert!(error.contains("needs at least one unit"), "{error}");
    }

    #[test]
    fn shared_nets_are_refused() {
        let array = CapArray {
            bottom: "CZ".into(),
            ..miller(11)
        };
        let error = array.circuit().unwrap_err().to_string();
        assert!(error.contains("needs three distinct nets"), "{error}");
        let array = CapArray {
            dummy: "OUT".into(),
            ..miller(11)
        };
        assert!(array.circuit().is_err());
    }

    /// A cmim leaf of 10 by 10 um with the kit's plate margins.
    fn leaves() -> BTreeMap<String, Leaf> {
        let body = Rect::new(0, 0, 10_000, 10_000);
        let leaf = Leaf {
            name: "cmim".into(),
            structure: gds21::GdsStruct::new("cmim"),
            polygons: vec![
                (MIM.layer, MIM.datatype, body.corners()),
                (METAL5.layer, METAL5.datatype, body.grown(rule::MIM_C).corners()),
                (TOPMETAL1.layer, TOPMETAL1.datatype, body.grown(40).corners()),
            ],
        };
        BTreeMap::from([(leaf.name.clone(), leaf)])
    }

    #[test]
    fn one_group_pins_end_at_the_top() {
        let leaves = leaves();
        for units in [1, 2, 3, 10, 11] {
            let cell = miller(units).layout(&leaves, &["cmim".into()]).unwrap();
            let bbox = cell.bbox(&leaves).unwrap();
            let ring_top = cell
                .shapes
                .iter()
                .filter(|(l, _)| *l == METAL1)
                .map(|(_, r)| r.y1)
                .max()
                .unwrap();
            let pins: Vec<&Pin> = cell.pins.iter().filter(|p| p.metal == M3).collect();
            assert_eq!(pins.iter().map(|p| p.net.as_str()).collect::<Vec<_>>(), ["CZ", "OUT"]);
            for pin in &pins {
                assert_eq!((pin.rect.width(), pin.rect.height()), (PIN_WIDTH, PIN_HEIGHT));
                assert_eq!(pin.rect.y1, bbox.y1);
                assert!(pin.rect.y0 > ring_top);
                assert!((pin.rect.centre().x - bbox.centre().x).abs() <= PIN_PITCH / 2);
                let margin = pin.rect.grown(500);
                assert!(cell.shapes.iter().all(|(l, r)| *l != METAL2 || !r.overlaps(&margin)));
            }
            assert!(pins[1].rect.x0 - pins[0].rect.x1 >= 2_000);
        }
    }

    #[test]
    fn one_group_has_no_dummy_ring() {
        let leaves = leaves();
        let cell = miller(10).layout(&leaves, &["cmim".into()]).unwrap();
        assert_eq!(cell.instances.len(), 10);
        assert_eq!(
            cell.shapes.iter().filter(|(l, _)| *l == TOPVIA1).count(),
            1,
            "the drop's cut only"
        );

        // the ring stands RING_CLEARANCE outside the bottom plates, which fill 3 rows of 4 less 2 sites
        let ring = cell.rings[0].inner;
        let plates: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|(l, r)| *l == METAL5 && ring.contains(r))
            .map(|(_, r)| *r)
            .collect();
        let extent = Rect::bounding(plates.iter().copied()).unwrap();
        assert_eq!(extent.grown(RING_CLEARANCE), ring);
        let area: i64 = plates.iter().map(Rect::area).sum::<i64>();
        let site = extent.width() / 4;
        assert!(area < extent.area() - site * site, "{area} of {}", extent.area());
    }

    #[test]
    fn two_groups_keep_their_counts() {
        let array = CapArray {
            top_b: Some("TB".into()),
            ..miller(4)
        };
        let circuit = array.circuit().unwrap();
        assert_eq!(circuit.ports, ["CZ", "TB", "OUT", "VSS"]);
        assert_eq!(circuit.capacitors.iter().filter(|c| c.top == "VSS").count(), 16);
    }
}
