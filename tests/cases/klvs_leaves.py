# ----------------------------------------------------------------------------
# klvs_leaves.py    leaf layouts for the kit's KLayout LVS deck
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tests/cases/klvs_leaves.py -rd out=DIR

import os
import sys

import pya

# klayout -r puts no script folder on sys.path
REPOSITORY = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(REPOSITORY, "checks"))

import layout_common


def fail(message):
    sys.stderr.write("klvs_leaves.py: " + message + "\n")
    sys.exit(1)


# ---------------------------------------------------------------- tech ------

LAYER_NAMES = ("ACTIV", "GATPOLY", "CONT", "METAL1", "METAL1_PIN", "METAL1_TEXT", "PSD", "NWELL", "THICKGATEOX")
RULE_NAMES  = ("CNT_A", "CNT_B", "CNT_C", "CNT_D", "CNT_E", "M1_B", "M1_C1", "PSD_C", "NW_E1")

try:
    LAYERS = layout_common.tech_layers(LAYER_NAMES)
    RULES  = layout_common.tech_rules(RULE_NAMES)
except layout_common.CheckError as error:
    fail(str(error))

ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_TEXT, PSD, NWELL, THICKGATEOX = (LAYERS[name] for name in LAYER_NAMES)
CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, M1_B, M1_C1, PSD_C, NW_E1 = (RULES[name] for name in RULE_NAMES)

# gate contact lift above Activ, as UnitArray draws it
CONTACT_LIFT   = max(CNT_E, M1_B + M1_C1)
RING_WIDTH     = 600
RING_CLEARANCE = 600
NTAP_WIDTH     = 1000
NTAP_SPACE     = 1500

MOS_PARAMS     = {"w": "5u", "l": "1u", "ng": "1"}


# ---------------------------------------------------------------- drawing ---

class Case:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def rect(self, pair, box):
        self.top.shapes(self.layer(pair)).insert(box)

    def port(self, name, box):
        self.rect(METAL1_PIN, box)
        self.top.shapes(self.layer(METAL1_TEXT)).insert(pya.Text(name, pya.Trans(box.center())))

    def leaf(self, pcell_name):
        """Flat copy of one SG13_dev PCell in a separate cell, placed at the origin."""
        pcell = self.layout.create_cell(pcell_name, "SG13_dev", MOS_PARAMS)
        if pcell is None:
            fail("no PCell %s in library SG13_dev" % pcell_name)
        leaf = self.layout.create_cell(pcell_name + "_leaf")
        leaf.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        leaf.flatten(-1, True)
        self.top.insert(pya.CellInstArray(leaf.cell_index(), pya.Trans()))
        return leaf

    def boxes(self, cell, pair):
        boxes = [shape.bbox() for shape in cell.shapes(self.layer(pair)).each()]
        if not boxes:
            fail("%s: leaf %s has no shape on %d/%d" % (self.name, cell.name, pair[0], pair[1]))
        return sorted(boxes, key=lambda box: box.left)

    def extent(self, cell, pair):
        total = pya.Box()
        for box in self.boxes(cell, pair):
            total += box
        return total

    def write(self, out):
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        partial = os.path.join(out, self.name + ".gds.part")
        self.layout.write(partial, options)
        os.replace(partial, os.path.join(out, self.name + ".gds"))


def contacted_mos(case, pcell_name):
    """One MOS leaf with its gate contacted and D, G and S labelled."""
    leaf = case.leaf(pcell_name)
    activ = case.extent(leaf, ACTIV)
    fingers = case.boxes(leaf, GATPOLY)
    strips = case.boxes(leaf, METAL1)
    if len(fingers) != 1 or len(strips) != 2:
        fail("%s: expected 1 gate and 2 Metal1 strips, found %d and %d"
             % (case.name, len(fingers), len(strips)))
    finger = fingers[0]

    # gate head above the Activ
    contact_y = activ.top + CONTACT_LIFT
    head_top = contact_y + CNT_A + CNT_D
    case.rect(GATPOLY, pya.Box(finger.left, finger.top, finger.right, head_top))
    centre_x = finger.center().x
    case.rect(CONT, pya.Box(centre_x - CNT_A // 2, contact_y, centre_x + CNT_A // 2, contact_y + CNT_A))
    gate_metal = pya.Box(finger.left, contact_y - M1_C1, finger.right, contact_y + CNT_A + M1_C1)
    case.rect(METAL1, gate_metal)

    # ports on the leaf's Metal1
    case.port("G", gate_metal)
    case.port("S", strips[0])
    case.port("D", strips[1])
    return leaf, activ


def spread(low, high, pitch):
    count = (high - low) // pitch + 1
    start = low + ((high - low) - (count - 1) * pitch) // 2
    return [start + k * pitch for k in range(count)]


def contact_row(case, box):
    """Contacts along the centre of a tap bar, in the long direction."""
    pitch = CNT_A + CNT_B
    if box.width() >= box.height():
        y = box.center().y - CNT_A // 2
        for x in spread(box.left + CNT_C, box.right - CNT_C - CNT_A, pitch):
            case.rect(CONT, pya.Box(x, y, x + CNT_A, y + CNT_A))
    else:
        x = box.center().x - CNT_A // 2
        for y in spread(box.bottom + CNT_C, box.top - CNT_C - CNT_A, pitch):
            case.rect(CONT, pya.Box(x, y, x + CNT_A, y + CNT_A))


# ---------------------------------------------------------------- cases -----

def leaf_nmos_hv():
    case = Case("leaf_nmos_hv")
    contacted_mos(case, "nmosHV")
    return case


def leaf_pmos_hv():
    case = Case("leaf_pmos_hv")
    contacted_mos(case, "pmosHV")
    return case


def leaf_ptap_ring():
    case = Case("leaf_ptap_ring")
    leaf, activ = contacted_mos(case, "nmosHV")

    # ring around the gate oxide and the gate head, as GuardRing draws it
    inner = case.extent(leaf, THICKGATEOX)
    inner += pya.Box(activ.left, activ.bottom, activ.right, activ.top + CONTACT_LIFT + CNT_A + CNT_D)
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]

    # p-tap from layers, with no tap label text
    for side in sides:
        case.rect(ACTIV, side)
        case.rect(METAL1, side)
        case.rect(PSD, side.enlarged(PSD_C, PSD_C))
        contact_row(case, side)
    case.port("VSS", sides[0])
    return case


def leaf_ntap():
    case = Case("leaf_ntap")
    leaf, activ = contacted_mos(case, "pmosHV")

    # n-tap bar beside the PMOS, in one NWell with it
    left = case.extent(leaf, THICKGATEOX).right + NTAP_SPACE
    tap = pya.Box(left, activ.bottom, left + NTAP_WIDTH, activ.top)
    case.rect(ACTIV, tap)
    case.rect(METAL1, tap)
    contact_row(case, tap)
    well = case.extent(leaf, NWELL)
    well += tap.enlarged(NW_E1, NW_E1)
    case.rect(NWELL, well)
    case.port("VDD", tap)
    return case


def main():
    try:
        out_dir = out
    except NameError:
        fail("run with -rd out=DIR")

    if pya.Library.library_by_name("SG13_dev") is None:
        fail("library SG13_dev is not loaded; is KLAYOUT_PATH the kit's klayout folder?")

    os.makedirs(out_dir, exist_ok=True)
    for make in (leaf_nmos_hv, leaf_pmos_hv, leaf_ptap_ring, leaf_ntap):
        make().write(out_dir)


main()
