// ----------------------------------------------------------------------------
// geom.rs    points, rectangles and placements in nanometres
// ----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::tech::GRID;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }

    pub fn shifted(self, dx: i64, dy: i64) -> Self {
        Point::new(self.x + dx, self.y + dy)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(centre: Point, width: i64, height: i64) -> Self {
        Rect::new(
            centre.x - width / 2,
            centre.y - height / 2,
            centre.x + width - width / 2,
            centre.y + height - height / 2,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Corners counter-clockwise from the lower left, as a polygon's points.
    pub fn corners(&self) -> Vec<Point> {
        vec![
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grown(&self, by: i64) -> Self {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn bounding(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
        rects.into_iter().reduce(|a, b| a.union(&b))
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(GRID) == 0)
    }
}

// ---------------------------------------------------------------- grid ------

pub const fn snap_up(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

pub fn check_grid(parameter: &str, value: i64) -> Result<()> {
    if value.rem_euclid(GRID) != 0 {
        return Err(Error::OffGrid {
            parameter: parameter.to_string(),
            value,
            grid: GRID,
        });
    }
    Ok(())
}

/// Micrometre text such as "5u" or "0.45u" for a length in nm.
pub fn um_text(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}u")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}u", digits.trim_end_matches('0'))
    }
}

// ---------------------------------------------------------------- placement -

/// Orientation of a placed leaf, in GDS terms.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    R180,
    /// Mirrored about the x axis.
    MX,
    /// Mirrored about the y axis.
    MY,
}

impl Orientation {
    pub fn apply(self, p: Point) -> Point {
        match self {
            Orientation::R0 => p,
            Orientation::R180 => Point::new(-p.x, -p.y),
            Orientation::MX => Point::new(p.x, -p.y),
            Orientation::MY => Point::new(-p.x, p.y),
        }
    }

    /// The orientation that applies `inner` first and then `self`.
    pub fn after(self, inner: Orientation) -> Orientation {
        use Orientation::*;
        match (self, inner) {
            (R0, other) | (other, R0) => other,
            (a, b) if a == b => R0,
            (R180, MX) | (MX, R180) => MY,
            (R180, MY) | (MY, R180) => MX,
            _ => R180,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Placement {
    pub origin: Point,
    pub orientation: Orientation,
}

impl Placement {
    pub fn at(origin: Point) -> Self {
        Placement {
            origin,
            orientation: Orientation::R0,
        }
    }

    pub fn point(&self, p: Point) -> Point {
        let q = self.orientation.apply(p);
        Point::new(q.x + self.origin.x, q.y + self.origin.y)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The placement of something placed by `inner` inside a cell placed by `self`.
    pub fn then(&self, inner: &Placement) -> Placement {
        Placement {
            origin: self.point(inner.origin),
            orientation: self.orientation.after(inner.orientation),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometre_text() {
        assert_eq!(um_text(5000), "5u");
        assert_eq!(um_text(450), "0.45u");
        assert_eq!(um_text(10), "0.01u");
        assert_eq!(um_text(1250), "1.25u");
    }

    #[test]
    fn grid_check_names_parameter() {
        assert!(check_grid("w", 5000).is_ok());
        let message = check_grid("w", 5003).unwrap_err().to_string();
        assert!(message.contains("parameter w = 5003 nm"), "{message}");
    }

    #[test]
    fn mirrored_placement() {
        let place = Placement {
            origin: Point::new(100, 0),
            orientation: Orientation::MY,
        };
        assert_eq!(place.rect(&Rect::new(0, 0, 10, 20)), Rect::new(90, 0, 100, 20));
    }

    #[test]
    fn composed_placement_equals_two_steps() {
        use Orientation::*;
        let point = Point::new(7, 3);
        for outer in [R0, R180, MX, MY] {
            for inner in [R0, R180, MX, MY] {
                let a = Placement {
                    origin: Point::new(100, -50),
                    orientation: outer,
                };
                let b = Placement {
                    origin: Point::new(-20, 40),
                    orientation: inner,
                };
                assert_eq!(
                    a.then(&b).point(point),
                    a.point(b.point(point)),
                    "{outer:?} after {inner:?}"
                );
            }
        }
    }
}
