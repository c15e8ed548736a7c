#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rings_cases.py    guard-ring layouts for the ring check
# ----------------------------------------------------------------------------

import os
import sys

# klayout -r puts no script folder on sys.path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# cases_common first, for it puts checks/ on sys.path
from cases_common import CNT_C, contact_row, db, ring_sides, write, write_cases
import rings

# ----------------------------------------------------------------------------
# Sizes in nm
# ----------------------------------------------------------------------------

PSD_C          = 180
NW_E1          = 620

DEVICE_W       = 5000
DEVICE_L       = 1000
DIFFUSION      = 1000
POLY_END       = 500
OXIDE_MARGIN   = 500
RING_WIDTH     = 600
RING_CLEARANCE = 600
GAP            = 5

# device Activ from (0, 0), gate centre at (1.5, 2.5) um
ACTIV_BOX      = db.Box(0, 0, 2 * DIFFUSION + DEVICE_L, DEVICE_W)
GATE_BOX       = db.Box(DIFFUSION, -POLY_END, DIFFUSION + DEVICE_L, DEVICE_W + POLY_END)
OXIDE_BOX      = ACTIV_BOX.enlarged(OXIDE_MARGIN, OXIDE_MARGIN + POLY_END)
RING_INNER     = OXIDE_BOX.enlarged(RING_CLEARANCE, RING_CLEARANCE)
RING_OUTER     = RING_INNER.enlarged(RING_WIDTH, RING_WIDTH)

# offset of a device placed beside its ring, and of a second ring
BESIDE         = RING_OUTER.width() + 2000


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def corner_sides(inner, outer):
    """Two L shapes of a ring that touch only at two inner corners."""
    bottom, top, left, right = ring_sides(inner, outer)

    # bottom cut back to the right inner corner, top to the left one
    return [
        db.Box(bottom.left, bottom.bottom, inner.right, bottom.top),
        left,
        db.Box(inner.left, top.bottom, top.right, top.top),
        right,
    ]


class Case:
    def __init__(self, name, layers):
        self.name = name
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.drawn = {}

    def region(self, name):
        return self.drawn.setdefault(name, db.Region())

    def draw(self, name, shape):
        self.region(name).insert(shape)

    def device(self, kind, offset=0, thick=True):
        """One MOS in a leaf cell, placed offset to the right."""
        leaf = self.layout.create_cell("%s_%s" % (kind.lower(), "thick" if thick else "thin"))
        shapes = {"ACTIV": [ACTIV_BOX], "GATPOLY": [GATE_BOX], "CONT": []}
        for left in (ACTIV_BOX.left, GATE_BOX.right):
            shapes["CONT"] += list(contact_row(db.Box(left, 0, left + DIFFUSION, DEVICE_W)).each())
        if thick:
            shapes["THICKGATEOX"] = [OXIDE_BOX]
        if kind == "PMOS":
            shapes["PSD"] = [ACTIV_BOX.enlarged(PSD_C, PSD_C)]
        for name, boxes in shapes.items():
            index = self.layout.layer(*self.layers[name])
            for box in boxes:
                leaf.shapes(index).insert(box)
        self.top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(offset, 0)))

    def ring(self, tap, offset=0, sides=ring_sides, contacts=True, well=True):
        """Tap ring around the device frame, with its NWell for an n-tap."""
        move = db.Trans(offset, 0)
        inner = RING_INNER.transformed(move)
        outer = RING_OUTER.transformed(move)
        for side in sides(inner, outer):
            self.draw("ACTIV", side)
            if contacts:
                self.region("CONT").insert(contact_row(side))
            if tap == "p-tap":
                self.draw("PSD", side.enlarged(PSD_C, PSD_C))
        if tap == "n-tap" and well:
            self.draw("NWELL", outer.enlarged(NW_E1, NW_E1))
        return inner, outer

    def gap(self, box):
        """Cut Activ and any contact it touches across the box."""
        self.drawn["ACTIV"] = self.region("ACTIV") - db.Region(box)
        self.drawn["CONT"] = self.region("CONT").not_interacting(db.Region(box.enlarged(CNT_C, CNT_C)))

    def save(self, out):
        for name, region in self.drawn.items():
            self.top.shapes(self.layout.layer(*self.layers[name])).insert(region.merged())
        write(self.layout, os.path.join(out, self.name + ".gds"), timestamps=False)


def side_gap(inner, outer):
    """5 nm cut through the right side of a ring, halfway up."""
    y = inner.center().y
    return db.Box(inner.right, y, outer.right, y + GAP)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def nmos_ring(case):
    case.device("NMOS")
    case.ring("p-tap")


def nmos_ring_thin(case):
    case.device("NMOS", thick=False)
    case.ring("p-tap")


def nmos_ring_gap(case):
    case.device("NMOS")
    case.gap(side_gap(*case.ring("p-tap")))


def nmos_ring_corners(case):
    case.device("NMOS")
    case.ring("p-tap", sides=corner_sides)


def nmos_ring_uncontacted(case):
    case.device("NMOS")
    case.ring("p-tap", contacts=False)


def nmos_outside_ring(case):
    case.device("NMOS", offset=BESIDE)
    case.ring("p-tap")


def pmos_ring(case):
    case.device("PMOS")
    case.ring("n-tap")


def pmos_ring_gap(case):
    case.device("PMOS")
    case.gap(side_gap(*case.ring("n-tap")))


def nmos_in_ntap_ring(case):
    # NWell under the ring only, so the NMOS stays outside the well
    case.device("NMOS")
    inner, outer = case.ring("n-tap", well=False)
    case.region("NWELL").insert(db.Region(outer.enlarged(NW_E1, NW_E1)) - db.Region(inner.enlarged(-NW_E1, -NW_E1)))


def pmos_in_ptap_ring(case):
    case.device("PMOS")
    case.draw("NWELL", ACTIV_BOX.enlarged(NW_E1, NW_E1))
    case.ring("p-tap")


def both_rings(case):
    case.device("NMOS")
    case.ring("p-tap")
    case.device("PMOS", offset=BESIDE)
    case.ring("n-tap", offset=BESIDE)


def gate_in_psd(case):
    case.device("NMOS")
    case.draw("PSD", ACTIV_BOX.enlarged(PSD_C, PSD_C))
    case.ring("p-tap")


def resistor_ring(case):
    case.draw("POLYRES", ACTIV_BOX)
    case.ring("p-tap")


def mim_ring(case):
    case.draw("MIM", ACTIV_BOX)
    case.ring("p-tap")


def mim_outside_ring(case):
    case.draw("MIM", ACTIV_BOX.moved(BESIDE, 0))
    case.ring("p-tap")


def no_device(case):
    case.ring("p-tap")


def metal_box(case):
    case.draw("METAL1", RING_OUTER)


def empty(case):
    pass


CASES = (nmos_ring, nmos_ring_thin, nmos_ring_gap, nmos_ring_corners, nmos_ring_uncontacted,
         nmos_outside_ring, pmos_ring, pmos_ring_gap, nmos_in_ntap_ring, pmos_in_ptap_ring,
         both_rings, gate_in_psd, resistor_ring, mim_ring, mim_outside_ring, no_device, metal_box, empty)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    write_cases("rings_cases.py", "Write guard-ring layouts for checks/rings.py.", argv, rings.tech_layers, Case, CASES)


if "out" in globals():
    # klayout -zz -r rings_cases.py -rd out=DIR, which passes no argv
    main(["--out", globals()["out"]])
else:
    main(sys.argv[1:])
