// ----------------------------------------------------------------------------
// cell.rs    layout cells and their GDS and LEF views
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::error::{Error, Result};
use crate::geom::{Orientation, Placement, Point, Rect};
use crate::leaf::Leaf;
use crate::prim::guard_ring::GuardRing;
use crate::tech::{metal_of, Layer, Metal};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub metal: Metal,
    pub rect: Rect,
    pub usage: PortUse,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub leaf: String,
    pub placement: Placement,
}

/// A cell of the project placed whole inside another, with its own pins.
#[derive(Clone, Debug)]
pub struct Subcell {
    pub cell: Cell,
    pub placement: Placement,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub instances: Vec<Instance>,
    pub pins: Vec<Pin>,
    pub subcells: Vec<Subcell>,
    /// Tap rings drawn into this cell, for the tiler.
    pub rings: Vec<GuardRing>,
    /// Net names on a metal's text datatype alone, for nets that are no port.
    pub labels: Vec<(String, Metal, Point)>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn place(&mut self, leaf: &Leaf, placement: Placement) {
        self.instances.push(Instance {
            leaf: leaf.name.clone(),
            placement,
        });
    }

    /// A port: drawn metal, pin shape and text label in this cell.
    pub fn pin(&mut self, net: &str, metal: Metal, rect: Rect, usage: PortUse) {
        self.rect(metal.drawing, rect);
        self.pins.push(Pin {
            net: net.to_string(),
            metal,
            rect,
            usage,
        });
    }

    /// Takes over the shapes, leaves and subcells of another cell, without its pins.
    pub fn absorb(&mut self, other: Cell) {
        self.shapes.extend(other.shapes);
        self.instances.extend(other.instances);
        self.subcells.extend(other.subcells);
    }

    /// A net name on the text datatype of `metal`, over metal drawn here.
    pub fn label(&mut self, net: &str, metal: Metal, rect: Rect) {
        self.rect(metal.drawing, rect);
        self.labels.push((net.to_string(), metal, rect.centre()));
    }

    pub fn place_cell(&mut self, cell: Cell, placement: Placement) {
        self.subcells.push(Subcell { cell, placement });
    }

    pub fn bbox(&self, leaves: &BTreeMap<String, Leaf>) -> Result<Rect> {
        let mut rects: Vec<Rect> = self.shapes.iter().map(|(_, r)| *r).collect();
        for instance in &self.instances {
            rects.push(instance.placement.rect(&self.leaf(leaves, &instance.leaf)?.bbox()));
        }
        for subcell in &self.subcells {
            rects.push(subcell.placement.rect(&subcell.cell.bbox(leaves)?));
        }
        Rect::bounding(rects).ok_or_else(|| Error::Description(format!("cell {} is empty", self.name)))
    }

    /// Bounding box of one layer over the cell's shapes, leaves and subcells.
    pub fn layer_extent(&self, leaves: &BTreeMap<String, Leaf>, layer: &Layer) -> Result<Option<Rect>> {
        let mut rects: Vec<Rect> = self
            .shapes
            .iter()
            .filter(|(l, _)| l.layer == layer.layer && l.datatype == layer.datatype)
            .map(|(_, r)| *r)
            .collect();
        for instance in &self.instances {
            let leaf = self.leaf(leaves, &instance.leaf)?;
            if let Ok(extent) = leaf.extent(layer) {
                rects.push(instance.placement.rect(&extent));
            }
        }
        for subcell in &self.subcells {
            if let Some(extent) = subcell.cell.layer_extent(leaves, layer)? {
                rects.push(subcell.placement.rect(&extent));
            }
        }
        Ok(Rect::bounding(rects))
    }

    fn leaf<'a>(&self, leaves: &'a BTreeMap<String, Leaf>, name: &str) -> Result<&'a Leaf> {
        leaves.get(name).ok_or_else(|| Error::Leaf {
            name: name.into(),
            cause: format!("not made for {}", self.name),
        })
    }

    /// Moves every shape so that the bounding box starts at the origin.
    pub fn normalise(&mut self, leaves: &BTreeMap<String, Leaf>) -> Result<()> {
        let bbox = self.bbox(leaves)?;
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for (_, rect) in self.shapes.iter_mut() {
            *rect = rect.shifted(dx, dy);
        }
        for pin in self.pins.iter_mut() {
            pin.rect = pin.rect.shifted(dx, dy);
        }
        for instance in self.instances.iter_mut() {
            instance.placement.origin = instance.placement.origin.shifted(dx, dy);
        }
        for subcell in self.subcells.iter_mut() {
            subcell.placement.origin = subcell.placement.origin.shifted(dx, dy);
        }
        for ring in self.rings.iter_mut() {
            ring.inner = ring.inner.shifted(dx, dy);
        }
        for (_, _, at) in self.labels.iter_mut() {
            *at = at.shifted(dx, dy);
        }
        Ok(())
    }

    pub fn check_grid(&self) -> Result<()> {
        for (layer, rect) in &self.shapes {
            if !rect.on_grid() {
                return Err(Error::Description(format!(
                    "{} shape {:?} of {} is off the grid",
                    layer.name, rect, self.name
                )));
            }
        }
        Ok(())
    }

    // ------------------------------------------------------------ GDS ---

    pub fn to_gds(&self, leaves: &BTreeMap<String, Leaf>) -> Result<GdsLibrary> {
        let dates = fixed_dates();
        let mut library = GdsLibrary::new("MULTA");
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.dates = dates.clone();

        let mut used: BTreeSet<String> = BTreeSet::new();
        self.used_leaves(&mut used);
        for name in &used {
            let mut structure = self.leaf(leaves, name)?.structure.clone();
            structure.dates = dates.clone();
            library.structs.push(structure);
        }

        let mut written: BTreeMap<String, &Cell> = BTreeMap::new();
        self.write_structs(&mut library, &mut written, &dates)?;
        Ok(library)
    }

    fn used_leaves(&self, used: &mut BTreeSet<String>) {
        used.extend(self.instances.iter().map(|i| i.leaf.clone()));
        for subcell in &self.subcells {
            subcell.cell.used_leaves(used);
        }
    }

    /// Subcells first, each once by name, then this cell.
    fn write_structs<'a>(
        &'a self,
        library: &mut GdsLibrary,
        written: &mut BTreeMap<String, &'a Cell>,
        dates: &GdsDateTimes,
    ) -> Result<()> {
        for subcell in &self.subcells {
            let cell = &subcell.cell;
            match written.get(&cell.name) {
                Some(earlier) if std::ptr::eq(*earlier, cell) => {}
                Some(_) => {
                    return Err(Error::Gds(format!(
                        "two subcells of {} are named {}",
                        self.name, cell.name
                    )))
                }
                None => {
                    cell.write_structs(library, written, dates)?;
                }
            }
        }
        if written.insert(self.name.clone(), self).is_some() {
            return Err(Error::Gds(format!("cell {} is written twice", self.name)));
        }

        let mut top = GdsStruct::new(&self.name);
        top.dates = dates.clone();
        for instance in &self.instances {
            top.elems.push(GdsElement::GdsStructRef(struct_ref(
                &instance.leaf,
                &instance.placement,
            )?));
        }
        for subcell in &self.subcells {
            top.elems.push(GdsElement::GdsStructRef(struct_ref(
                &subcell.cell.name,
                &subcell.placement,
            )?));
        }
        let mut shapes = self.shapes.clone();
        for pin in &self.pins {
            shapes.push((pin.metal.pin, pin.rect));
        }
        for (layer, rect) in shapes {
            top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.layer,
                datatype: layer.datatype,
                xy: rect_points(&rect)?,
                ..Default::default()
            }));
        }
        for pin in &self.pins {
            let centre = pin.rect.centre();
            top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: pin.metal.text.layer,
                texttype: pin.metal.text.datatype,
                xy: GdsPoint::new(to_i32(centre.x)?, to_i32(centre.y)?),
                ..Default::default()
            }));
        }
        for (net, metal, at) in &self.labels {
            top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: net.clone(),
                layer: metal.text.layer,
                texttype: metal.text.datatype,
                xy: GdsPoint::new(to_i32(at.x)?, to_i32(at.y)?),
                ..Default::default()
            }));
        }
        library.structs.push(top);
        Ok(())
    }

    pub fn gds_bytes(&self, leaves: &BTreeMap<String, Leaf>) -> Result<Vec<u8>> {
        let mut bytes = Vec::new();
        self.to_gds(leaves)?
            .write(&mut bytes)
            .map_err(|e| Error::Gds(format!("{e:?}")))?;
        Ok(bytes)
    }

    // ------------------------------------------------------------ LEF ---

    /// Every metal shape of the cell, its leaves and its subcells, per LEF layer name.
    fn metal_shapes(&self, leaves: &BTreeMap<String, Leaf>) -> Result<BTreeMap<&'static str, Vec<Rect>>> {
        let mut shapes: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
        self.collect_metal(leaves, &Placement::at(Point::new(0, 0)), &mut shapes)?;
        Ok(shapes)
    }

    fn collect_metal(
        &self,
        leaves: &BTreeMap<String, Leaf>,
        outer: &Placement,
        shapes: &mut BTreeMap<&'static str, Vec<Rect>>,
    ) -> Result<()> {
        for (layer, rect) in &self.shapes {
            if let Some(metal) = metal_of(layer).filter(|m| m.drawing == *layer) {
                shapes.entry(metal.lef_name).or_default().push(outer.rect(rect));
            }
        }
        for subcell in &self.subcells {
            subcell
                .cell
                .collect_metal(leaves, &outer.then(&subcell.placement), shapes)?;
        }
        for instance in &self.instances {
            let placement = outer.then(&instance.placement);
            let leaf = self.leaf(leaves, &instance.leaf)?;
            for (layer, datatype, points) in &leaf.polygons {
                let Some(metal) = crate::tech::METALS
                    .iter()
                    .find(|m| m.drawing.layer == *layer && m.drawing.datatype == *datatype)
                else {
                    continue;
                };
                let bounds = Rect::bounding(points.iter().map(|p| Rect::new(p.x, p.y, p.x, p.y))).unwrap();
                shapes.entry(metal.lef_name).or_default().push(placement.rect(&bounds));
            }
        }
        Ok(())
    }

    pub fn to_lef(&self, leaves: &BTreeMap<String, Leaf>) -> Result<LefLibrary> {
        let bbox = self.bbox(leaves)?;
        if bbox.x0 != 0 || bbox.y0 != 0 {
            return Err(Error::Lef(format!(
                "cell {} is not normalised to the origin",
                self.name
            )));
        }

        let mut cell = LefMacro::new(&self.name);
        cell.class = Some(LefMacroClass::Block { tp: None });
        cell.foreign = Some(LefForeign {
            cell_name: self.name.clone(),
            pt: Some(LefPoint::new(0, 0)),
            orient: Default::default(),
        });
        cell.origin = Some(LefPoint::new(0, 0));
        cell.size = Some((micron(bbox.x1), micron(bbox.y1)));

        let mut nets: BTreeMap<&str, Vec<&Pin>> = BTreeMap::new();
        for pin in &self.pins {
            nets.entry(&pin.net).or_default().push(pin);
        }
        for (net, pins) in nets {
            let mut layers: BTreeMap<&str, Vec<LefGeometry>> = BTreeMap::new();
            for pin in &pins {
                layers.entry(pin.metal.lef_name).or_default().push(lef_rect(&pin.rect));
            }
            let usage = pins[0].usage;
            cell.pins.push(LefPin {
                name: net.to_string(),
                direction: Some(LefPinDirection::Inout),
                use_: Some(match usage {
                    PortUse::Signal => LefPinUse::Signal,
                    PortUse::Power => LefPinUse::Power,
                    PortUse::Ground => LefPinUse::Ground,
                }),
                ports: vec![LefPort {
                    class: None,
                    layers: layers
                        .into_iter()
                        .map(|(name, geometries)| LefLayerGeometries {
                            layer_name: name.to_string(),
                            geometries,
                            ..Default::default()
                        })
                        .collect(),
                }],
                ..Default::default()
            });
        }

        let pin_rects: BTreeSet<(&str, Rect)> = self.pins.iter().map(|p| (p.metal.lef_name, p.rect)).collect();
        for (name, rects) in self.metal_shapes(leaves)? {
            let mut kept: Vec<Rect> = rects.into_iter().filter(|r| !pin_rects.contains(&(name, *r))).collect();
            kept.sort();
            kept.dedup();
            if kept.is_empty() {
                continue;
            }
            cell.obs.push(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: kept.iter().map(lef_rect).collect(),
                ..Default::default()
            });
        }

        let mut library = LefLibrary::new();
        library.version = Some(LefDecimal::new(58, 1));
        library.macros.push(cell);
        Ok(library)
    }

    pub fn lef_text(&self, leaves: &BTreeMap<String, Leaf>) -> Result<String> {
        let body = self
            .to_lef(leaves)?
            .to_string()
            .map_err(|e| Error::Lef(format!("{e:?}")))?;
        Ok(format!("{}{body}", crate::netlist::generated_line("#", &self.name)))
    }
}

// ---------------------------------------------------------------- helpers ---

fn fixed_dates() -> GdsDateTimes {
    // Leave the timestamps at the epoch, so that two builds give equal bytes.
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn to_i32(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| Error::Gds(format!("coordinate {value} nm does not fit GDS")))
}

fn rect_points(rect: &Rect) -> Result<Vec<GdsPoint>> {
    let (x0, y0, x1, y1) = (to_i32(rect.x0)?, to_i32(rect.y0)?, to_i32(rect.x1)?, to_i32(rect.y1)?);
    Ok(GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]))
}

fn struct_ref(name: &str, placement: &Placement) -> Result<GdsStructRef> {
    let origin = placement.origin;
    let strans = match placement.orientation {
        Orientation::R0 => None,
        Orientation::R180 => Some(GdsStrans {
            angle: Some(180.0),
            ..Default::default()
        }),
        Orientation::MX => Some(GdsStrans {
            reflected: true,
            ..Default::default()
        }),
        Orientation::MY => Some(GdsStrans {
            reflected: true,
            angle: Some(180.0),
            ..Default::default()
        }),
    };
    Ok(GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(to_i32(origin.x)?, to_i32(origin.y)?),
        strans,
        ..Default::default()
    })
}

fn micron(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(rect.x0), micron(rect.y0)),
        LefPoint::new(micron(rect.x1), micron(rect.y1)),
    ))
}
