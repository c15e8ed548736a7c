// ----------------------------------------------------------------------------
// guard_ring.rs    closed tap ring drawn from layers
// ----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{snap_down, Point, Rect};
use crate::tech::{rule, ACTIV, CONT, METAL1, NWELL, PSD};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap in the substrate, around NMOS, tied to VSS
    Substrate,
    /// n+ tap in NWell, around PMOS, tied to VDD
    Well,
}

/// A closed ring of tap diffusion with contacts and Metal1 over its whole width.
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub kind: TapKind,
    /// Inner edge of the ring's Activ.
    pub inner: Rect,
    pub width: i64,
}

/// Where the ring's Metal1 lies, for joining to it.
#[derive(Clone, Copy, Debug)]
pub struct RingMetal {
    pub inner: Rect,
    pub outer: Rect,
}

pub const DEFAULT_WIDTH: i64 = 600;

impl GuardRing {
    pub fn around(kind: TapKind, inner: Rect) -> Self {
        GuardRing {
            kind,
            inner,
            width: DEFAULT_WIDTH,
        }
    }

    pub fn sides(&self) -> [Rect; 4] {
        let (i, w) = (self.inner, self.width);
        [
            Rect::new(i.x0 - w, i.y0 - w, i.x1 + w, i.y0),
            Rect::new(i.x0 - w, i.y1, i.x1 + w, i.y1 + w),
            Rect::new(i.x0 - w, i.y0, i.x0, i.y1),
            Rect::new(i.x1, i.y0, i.x1 + w, i.y1),
        ]
    }

    pub fn outer(&self) -> Rect {
        self.inner.grown(self.width)
    }

    pub fn draw(&self, cell: &mut Cell) -> Result<RingMetal> {
        let minimum = rule::CNT_A + 2 * rule::CNT_C;
        if self.width < minimum {
            return Err(Error::UnderMinimum {
                parameter: "ring width".into(),
                value: self.width,
                minimum,
                device: "GuardRing".into(),
            });
        }
        if !self.inner.on_grid() || self.width % crate::tech::GRID != 0 {
            return Err(Error::OffGrid {
                parameter: "ring".into(),
                value: self.width,
                grid: crate::tech::GRID,
            });
        }

        // diffusion, metal and implant
        for side in self.sides() {
            cell.rect(ACTIV, side);
            cell.rect(METAL1, side);
        }
        match self.kind {
            TapKind::Substrate => {
                let enclosure = rule::PSD_C1.max(rule::PSD_C);
                for side in self.sides() {
                    cell.rect(PSD, side.grown(enclosure));
                }
            }
            TapKind::Well => {
                cell.rect(NWELL, self.outer().grown(rule::NW_C1));
            }
        }

        // contacts along the centre line
        let pitch = rule::CNT_A + rule::CNT_B;
        let half = self.width / 2;
        let outer = self.outer();
        let centre_bottom = outer.y0 + half;
        let centre_top = outer.y1 - half;
        let centre_left = outer.x0 + half;
        let centre_right = outer.x1 - half;
        for y in [centre_bottom, centre_top] {
            for x in spread(centre_left, centre_right, pitch) {
                cell.rect(CONT, Rect::centred(Point::new(x, y), rule::CNT_A, rule::CNT_A));
            }
        }
        for x in [centre_left, centre_right] {
            let inner_span = spread(centre_bottom + pitch, centre_top - pitch, pitch);
            for y in inner_span {
                cell.rect(CONT, Rect::centred(Point::new(x, y), rule::CNT_A, rule::CNT_A));
            }
        }

        cell.rings.push(self.clone());
        Ok(RingMetal {
            inner: self.inner,
            outer,
        })
    }
}

/// Contact centres from `from` to `to` inclusive at no less than `pitch`, on the grid.
pub(crate) fn spread(from: i64, to: i64, pitch: i64) -> Vec<i64> {
    if to < from {
        return Vec::new();
    }
    let count = (to - from) / pitch + 1;
    let used = (count - 1) * pitch;
    let start = from + snap_down(((to - from) - used) / 2);
    (0..count).map(|k| start + k * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacts_stay_inside_span() {
        let centres = spread(0, 1000, 340);
        assert_eq!(centres.len(), 3);
        assert!(centres[0] >= 0 && *centres.last().unwrap() <= 1000);
        assert!(centres.windows(2).all(|w| w[1] - w[0] == 340));
    }

    #[test]
    fn narrow_ring_is_refused() {
        let ring = GuardRing {
            kind: TapKind::Substrate,
            inner: Rect::new(0, 0, 10_000, 10_000),
            width: 200,
        };
        let mut cell = Cell::new("ring");
        assert!(matches!(ring.draw(&mut cell), Err(Error::UnderMinimum { .. })));
    }
}
