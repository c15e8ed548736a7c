#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vss_cases.py    p-tap rings and VSS straps for the VSS metal check
# ----------------------------------------------------------------------------

import os
import sys

# klayout -r puts no script folder on sys.path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# cases_common first, for it puts checks/ on sys.path
from cases_common import contact_row, db, ring_sides, write, write_cases
import vss_metal

# ----------------------------------------------------------------------------
# Sizes in nm
# ----------------------------------------------------------------------------

PSD_C          = 180
VIA            = 190
VIA_PAD        = 600
TOP_VIA        = {"TOPVIA1": 420, "TOPVIA2": 900}
TOP_PAD        = 2000

DEVICE_W       = 5000
DEVICE_L       = 1000
DIFFUSION      = 1000
POLY_END       = 500
STRAP_WIDTH    = 600
RING_WIDTH     = 600
WIDE_RING      = 1000
RING_CLEARANCE = 1200
PIN_LENGTH     = 1000
GAP            = 5
METAL_CUT      = 600

# device Activ from (0, 0), source centre at (0.5, 2.5) um
ACTIV_BOX      = db.Box(0, 0, 2 * DIFFUSION + DEVICE_L, DEVICE_W)
GATE_BOX       = db.Box(DIFFUSION, -POLY_END, DIFFUSION + DEVICE_L, DEVICE_W + POLY_END)
RING_INNER     = ACTIV_BOX.enlarged(RING_CLEARANCE, RING_CLEARANCE)
RING_OUTER     = RING_INNER.enlarged(RING_WIDTH, RING_WIDTH)

# ring beside the first, a ring abutting it, and the end of the VSS strap left of it
BESIDE         = RING_OUTER.width() + 2000
ABUTTING       = RING_OUTER.width() - RING_WIDTH
STRAP_LEFT     = RING_OUTER.left - 3200

# the one Via1 of the strap, over the lower left corner of the ring
STRAP_VIA      = db.Box(RING_OUTER.left + (RING_WIDTH - VIA) // 2, RING_OUTER.bottom + (RING_WIDTH - VIA) // 2,
                        RING_OUTER.left + (RING_WIDTH + VIA) // 2, RING_OUTER.bottom + (RING_WIDTH + VIA) // 2)

STACK          = ("VIA1", "METAL2", "VIA2", "METAL3", "VIA3", "METAL4", "VIA4", "METAL5",
                  "TOPVIA1", "TOPMETAL1", "TOPVIA2", "TOPMETAL2")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def centred(point, size):
    return db.Box(point.x - size // 2, point.y - size // 2, point.x + size // 2, point.y + size // 2)


class Case:
    def __init__(self, name, layers, cell=None):
        self.name = name
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell or name)
        self.drawn = {}
        self.texts = []

    def region(self, name):
        return self.drawn.setdefault(name, db.Region())

    def draw(self, name, shape):
        self.region(name).insert(shape)

    def device(self, offset=0):
        """One NMOS in a leaf cell, its source strapped down to the ring's Metal1."""
        leaf = self.layout.create_cell("nmos")
        source = db.Box(0, 0, DIFFUSION, DEVICE_W)
        drain = db.Box(GATE_BOX.right, 0, ACTIV_BOX.right, DEVICE_W)
        shapes = {"ACTIV": [ACTIV_BOX], "GATPOLY": [GATE_BOX]}
        shapes["CONT"] = list(contact_row(source).each()) + list(contact_row(drain).each())
        shapes["METAL1"] = [db.Box(source.center().x - STRAP_WIDTH // 2, RING_INNER.bottom - RING_WIDTH // 2,
                                   source.center().x + STRAP_WIDTH // 2, DEVICE_W),
                            db.Box(drain.center().x - STRAP_WIDTH // 2, 0,
                                   drain.center().x + STRAP_WIDTH // 2, DEVICE_W)]
        for name, boxes in shapes.items():
            index = self.layout.layer(*self.layers[name])
            for box in boxes:
                leaf.shapes(index).insert(box)
        self.top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(offset, 0)))

    def ring(self, offset=0, width=RING_WIDTH):
        """Contacted p-tap ring with Metal1 over every side."""
        move = db.Trans(offset, 0)
        inner = RING_INNER.transformed(move)
        outer = inner.enlarged(width, width)
        for side in ring_sides(inner, outer):
            self.draw("ACTIV", side)
            self.draw("PSD", side.enlarged(PSD_C, PSD_C))
            self.draw("METAL1", side)
            self.region("CONT").insert(contact_row(side))
        return outer

    def strap(self, via=STRAP_VIA):
        """Metal2 from the VSS pin to the lower left corner of the ring, with one Via1."""
        self.draw("METAL2", db.Box(STRAP_LEFT, RING_OUTER.bottom, RING_OUTER.left + RING_WIDTH, RING_INNER.bottom))
        if via is not None:
            self.draw("VIA1", via)
        self.pin("METAL2", db.Point(STRAP_LEFT + PIN_LENGTH // 2, RING_OUTER.bottom + RING_WIDTH // 2))

    def stack(self, left_out=None):
        """Vias and pads from the ring's lower left corner up to a TopMetal2 pin."""
        corner = STRAP_VIA.center()
        for name in STACK:
            if name == left_out:
                continue
            if name in TOP_VIA:
                size = TOP_VIA[name]
            elif name.startswith("TOP"):
                size = TOP_PAD
            elif name.startswith("VIA"):
                size = VIA
            else:
                size = VIA_PAD
            self.draw(name, centred(corner, size))
        self.pin("TOPMETAL2", corner, text_layer="_PIN")

    def pin(self, metal, point, shape=True, text_layer="_TEXT"):
        """VSS label at the point, on the metal's text or pin datatype."""
        if shape:
            self.draw(metal + "_PIN", centred(point, VIA_PAD))
        self.texts.append((metal + text_layer, "VSS", point))

    def fill(self):
        for layer, region in self.drawn.items():
            self.top.shapes(self.layout.layer(*self.layers[layer])).insert(region.merged())
        for layer, text, point in self.texts:
            self.top.shapes(self.layout.layer(*self.layers[layer])).insert(db.Text(text, point.x, point.y))

    def save(self, out):
        self.fill()
        write(self.layout, os.path.join(out, self.name + ".gds"), timestamps=False)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def clean(case):
    case.device()
    case.ring()
    case.strap()


def clean_stack(case):
    case.device()
    case.ring()
    case.stack()


def missing_via(case):
    case.device()
    case.ring()
    case.strap(via=None)


def missing_top_via(case):
    case.device()
    case.ring()
    case.stack(left_out="TOPVIA1")


def via_touching(case):
    # Via1 moved left along the strap until it only touches the ring's Metal1 edge
    case.device()
    case.ring()
    case.strap(via=STRAP_VIA.moved(-(STRAP_VIA.right - RING_OUTER.left), 0))


def via_overlapping(case):
    # Via1 moved left until it overlaps the ring's Metal1 by one 5 nm grid step
    case.device()
    case.ring()
    case.strap(via=STRAP_VIA.moved(-(STRAP_VIA.right - RING_OUTER.left - GAP), 0))


def substrate_ring(case):
    case.device()
    case.ring()
    case.strap()
    case.ring(offset=BESIDE)


def nmos_cut_off(case):
    case.ring()
    case.strap()
    case.device(offset=BESIDE)
    case.ring(offset=BESIDE)


def worst_right(case):
    case.ring()
    case.strap()
    case.ring(offset=BESIDE)
    case.ring(offset=2 * BESIDE, width=WIDE_RING)


def worst_left(case):
    case.ring()
    case.strap()
    case.ring(offset=2 * BESIDE)
    case.ring(offset=BESIDE, width=WIDE_RING)


def stray_island(case):
    """The clean case with the Metal1 of the ring's right side cut from the rest."""
    clean(case)
    right = ring_sides(RING_INNER, RING_OUTER)[3]
    for y in (right.bottom, right.top - METAL_CUT):
        case.drawn["METAL1"] -= db.Region(db.Box(right.left, y, right.right, y + METAL_CUT))


def no_label(case):
    clean(case)
    case.texts = []


def label_off_metal(case):
    case.device()
    case.ring()
    case.strap()
    case.texts = []
    case.pin("METAL2", db.Point(STRAP_LEFT - GAP, RING_OUTER.bottom + RING_WIDTH // 2), shape=False)


def label_on_edge(case):
    case.device()
    case.ring()
    case.strap()
    case.texts = []
    case.pin("METAL2", db.Point(STRAP_LEFT, RING_OUTER.bottom + RING_WIDTH // 2), shape=False)


CASES = (clean, clean_stack, missing_via, missing_top_via, via_touching, via_overlapping, substrate_ring,
         nmos_cut_off, stray_island, worst_right, worst_left, no_label, label_off_metal, label_on_edge)


def wrapped(layers, out):
    """The clean case as a subcell, so its label is no label of the top cell."""
    case = Case("wrapped", layers, cell="clean_inner")
    clean(case)
    case.fill()
    top = case.layout.create_cell("wrapped")
    top.insert(db.CellInstArray(case.top.cell_index(), db.Trans()))
    write(case.layout, os.path.join(out, "wrapped.gds"), timestamps=False)


def tile(case, name, offset, metal_sides, cont_sides):
    """Ring in a subcell of its own, as the tiler places a tile, with Metal1 and Cont on the sides given."""
    cell = case.layout.create_cell(name)
    sides = ring_sides(RING_INNER.moved(offset, 0), RING_OUTER.moved(offset, 0))
    drawn = dict((layer, db.Region()) for layer in ("ACTIV", "PSD", "CONT", "METAL1"))
    for side in sides:
        drawn["ACTIV"].insert(side)
        drawn["PSD"].insert(side.enlarged(PSD_C, PSD_C))
    for side in metal_sides(*sides):
        drawn["METAL1"].insert(side)
    for side in cont_sides(*sides):
        drawn["CONT"].insert(contact_row(side))
    for layer, region in drawn.items():
        cell.shapes(case.layout.layer(*case.layers[layer])).insert(region.merged())
    case.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))


def abutting_tiles(layers, out, name, joined):
    """Two tiles whose rings share a side, the left one strapped to the pin."""
    case = Case(name, layers)

    # the shared side's Cont and Metal1 are the left tile's, as the tiler draws them

    def clear(side):
        return db.Box(side.left + RING_WIDTH + METAL_CUT, side.bottom, side.right, side.top)

    # Metal1 over the shared corners, or stopped short of them
    def metal(bottom, top, left, right):
        return [bottom, top, right] if joined else [clear(bottom), clear(top), right]

    def cont(bottom, top, left, right):
        return [clear(bottom), clear(top), right]

    tile(case, "tile_a", 0, lambda *sides: sides, lambda *sides: sides)
    tile(case, "tile_b", ABUTTING, metal, cont)
    case.strap()
    case.save(out)


def tiles_joined(layers, out):
    abutting_tiles(layers, out, "tiles_joined", joined=True)


def tile_cut_off(layers, out):
    abutting_tiles(layers, out, "tile_cut_off", joined=False)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    write_cases("vss_cases.py", "Write p-tap and VSS strap layouts for checks/vss_metal.py.", argv,
                vss_metal.tech_layers, Case, CASES, [wrapped, tiles_joined, tile_cut_off])


if "out" in globals():
    # klayout -zz -r vss_cases.py -rd out=DIR, which passes no argv
    main(["--out", globals()["out"]])
else:
    main(sys.argv[1:])
