#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules_cases.py    layouts at the limits of the rules check
# ----------------------------------------------------------------------------

import argparse
import os

# cases_common first, for it puts checks/ on sys.path
from cases_common import CNT_A, CheckError, db, fail, output_option, write, write_garbled
import rules

DBU          = 0.001

# offsets from a limit in nm
STEP         = 5
RUN_STEP     = 10
WIDE_MARGIN  = 200
RUN_MARGIN   = 1000
LINE_END     = 1000

# taps, N+ and P+ Activ and NWell in nm
TAP_WIDTH    = 1000
TAP_HEIGHT   = 3000
NPLUS_SIZE   = 1000
NPLUS_GAP    = 1000
METAL_PAD    = 400
PSD_MARGIN   = 180
WELL_MARGIN  = 1000
WELL_GAP     = 3000
FARTHER      = 5000

# arms of the L-shaped NWell, whose walk from the tap turns round the inner corner
ARM_RUN      = 10000
ARM_WIDTH    = 5000

# space between cases in one layout, and from a wide line to the N+ Activ beside it, in nm
KIT_GAP      = 30000
ANCHOR_SPACE = 5000


class Case:
    """One layout with the violation count it must give for one rule, None where the rule has nothing to check."""

    def __init__(self, name, rule, count, detail):
        self.name = name
        self.rule = rule
        self.count = count
        self.detail = detail
        self.shapes = []

    def add(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(left, bottom, right, top)))

    def bbox(self):
        box = db.Box()
        for _, shape in self.shapes:
            box += shape
        return box


# ----------------------------------------------------------------------------
# Taps and LU.b
# ----------------------------------------------------------------------------

def tap_activ(case, left, with_cont):
    """Tap Activ of one contact spanning y 0 to TAP_HEIGHT."""
    right = left + TAP_WIDTH
    case.add("ACTIV", left, 0, right, TAP_HEIGHT)
    if with_cont:
        x, y = left + TAP_WIDTH // 2, TAP_HEIGHT // 2
        case.add("CONT", x - CNT_A // 2, y - CNT_A // 2, x + CNT_A // 2, y + CNT_A // 2)
        case.add("METAL1", x - METAL_PAD // 2, y - METAL_PAD // 2, x + METAL_PAD // 2, y + METAL_PAD // 2)
    return right


def tap(case, left, with_cont=True):
    """p-tap of one contact with its Activ spanning y 0 to TAP_HEIGHT."""
    right = left + TAP_WIDTH
    case.add("PSD", left - PSD_MARGIN, -PSD_MARGIN, right + PSD_MARGIN, TAP_HEIGHT + PSD_MARGIN)
    return tap_activ(case, left, with_cont)


def nplus(case, left, right):
    """N+ Activ inside the tap's y span, so its distances run along x."""
    bottom = (TAP_HEIGHT - NPLUS_SIZE) // 2
    case.add("ACTIV", left, bottom, right, bottom + NPLUS_SIZE)


def anchor(case, right):
    """p-tap with N+ Activ beside it, ending at right, which gives LU.b something to check."""
    left = right - (TAP_WIDTH + NPLUS_GAP + NPLUS_SIZE)
    tap_right = tap(case, left)
    nplus(case, tap_right + NPLUS_GAP, tap_right + NPLUS_GAP + NPLUS_SIZE)


def latchup_cases(limit):
    cases = []
    for offset, count in ((STEP * 10, 1), (-STEP * 10, 0)):
        reach = limit + offset
        text = "%dp%02d" % (reach // 1000, reach % 1000 // 10)
        detail = "reaches %.3f um" % (reach / 1000.0) if count else ""

        # farthest corner at the distance, nearest edge 1 um closer
        case = Case("lu_b_far_" + text, "LU.b", count, detail)
        right = tap(case, 0)
        nplus(case, right + reach - NPLUS_SIZE, right + reach)
        cases.append(case)

        # strip between two taps, farthest at its middle
        case = Case("lu_b_between_" + text, "LU.b", count, detail)
        right = tap(case, 0)
        length = 2 * (reach - NPLUS_GAP)
        nplus(case, right + NPLUS_GAP, right + NPLUS_GAP + length)
        tap(case, right + 2 * NPLUS_GAP + length)
        cases.append(case)

    # whole N+ Activ beyond the limit, which the kit's deck flags as well
    reach = limit + STEP * 10
    case = Case("lu_b_whole_%dp%02d" % (reach // 1000, reach % 1000 // 10), "LU.b", 1,
                "reaches %.3f um" % ((reach + NPLUS_SIZE) / 1000.0))
    right = tap(case, 0)
    nplus(case, right + reach, right + reach + NPLUS_SIZE)
    cases.append(case)

    case = Case("lu_b_tap_without_cont", "LU.b", 1, "N+ Activ with no p-tap in the cell")
    right = tap(case, 0, with_cont=False)
    nplus(case, right + NPLUS_GAP, right + NPLUS_GAP + NPLUS_SIZE)
    cases.append(case)
    return cases


# ----------------------------------------------------------------------------
# LU.a
# ----------------------------------------------------------------------------

def pplus(case, left, right, bottom=(TAP_HEIGHT - NPLUS_SIZE) // 2):
    """P+ Activ inside the tap's y span unless placed higher, so its distances run along x."""
    case.add("ACTIV", left, bottom, right, bottom + NPLUS_SIZE)
    case.add("PSD", left - PSD_MARGIN, bottom - PSD_MARGIN, right + PSD_MARGIN, bottom + NPLUS_SIZE + PSD_MARGIN)


def well(case, left=None):
    """NWell WELL_MARGIN around the shapes of the case, those from left on where given."""
    box = db.Box()
    for _, shape in case.shapes:
        if left is None or shape.left >= left:
            box += shape
    box = box.enlarged(WELL_MARGIN, WELL_MARGIN)
    case.add("NWELL", box.left, box.bottom, box.right, box.top)
    return box


def mirrored(case, name):
    """Copy of a case mirrored in x, which turns the order of its shapes round."""
    copy = Case(name, case.rule, case.count, case.detail)
    for layer, box in case.shapes:
        copy.add(layer, -box.right, box.bottom, -box.left, box.top)
    return copy


def latchup_a_cases(limit):
    cases = []
    for offset, count in ((STEP * 10, 1), (-STEP * 10, 0)):
        reach = limit + offset
        text = "%dp%02d" % (reach // 1000, reach % 1000 // 10)
        detail = "reaches %.3f um" % (reach / 1000.0) if count else ""

        # farthest corner at the distance, nearest edge 1 um closer
        case = Case("lu_a_far_" + text, "LU.a", count, detail)
        right = tap_activ(case, 0, True)
        pplus(case, right + reach - NPLUS_SIZE, right + reach)
        well(case)
        cases.append(case)

        # a second n-tap 5 um farther on the other side, on the right and then on the left
        case = Case("lu_a_nearer_left_" + text, "LU.a", count, detail)
        right = tap_activ(case, 0, True)
        pplus(case, right + reach - NPLUS_SIZE, right + reach)
        tap_activ(case, right + 2 * reach + FARTHER, True)
        well(case)
        cases.append(case)
        cases.append(mirrored(case, "lu_a_nearer_right_" + text))

        # L-shaped NWell, walked ARM_RUN along its bar and the rest up its arm, 17.8 um in a straight line
        walked = -(-reach // rules.WALK_STEP) * rules.WALK_STEP
        detail = "lies %.1f um from the nearest n-tap along NWell" % (walked / 1000.0) if count else ""
        case = Case("lu_a_round_" + text, "LU.a", count, detail)
        right = tap_activ(case, 0, True)
        arm_left = right + ARM_RUN
        top = TAP_HEIGHT + WELL_MARGIN + reach - ARM_RUN
        pplus(case, arm_left + WELL_MARGIN, arm_left + ARM_WIDTH - WELL_MARGIN, top - NPLUS_SIZE)
        case.add("NWELL", -WELL_MARGIN, -WELL_MARGIN, arm_left + ARM_WIDTH, TAP_HEIGHT + WELL_MARGIN)
        case.add("NWELL", arm_left, -WELL_MARGIN, arm_left + ARM_WIDTH, top + WELL_MARGIN)
        cases.append(case)

    case = Case("lu_a_no_tap", "LU.a", 1, "P+ Activ with no n-tap in the cell")
    pplus(case, 0, NPLUS_SIZE)
    well(case)
    cases.append(case)

    case = Case("lu_a_tap_without_cont", "LU.a", 1, "P+ Activ with no n-tap in the cell")
    right = tap_activ(case, 0, False)
    pplus(case, right + NPLUS_GAP, right + NPLUS_GAP + NPLUS_SIZE)
    well(case)
    cases.append(case)

    # tap Activ that the nSD block leaves undoped, and one whose salicide is blocked
    for layer in ("NSD_BLOCK", "SALBLOCK"):
        case = Case("lu_a_tap_under_" + layer.lower(), "LU.a", 1, "P+ Activ with no n-tap in the cell")
        right = tap_activ(case, 0, True)
        case.add(layer, -PSD_MARGIN, -PSD_MARGIN, right + PSD_MARGIN, TAP_HEIGHT + PSD_MARGIN)
        pplus(case, right + NPLUS_GAP, right + NPLUS_GAP + NPLUS_SIZE)
        well(case)
        cases.append(case)

    # n-tap 5 um away in a well of its own
    case = Case("lu_a_other_well", "LU.a", 1, "P+ Activ with no n-tap in its NWell")
    tap_activ(case, 0, True)
    box = well(case)
    left = box.right + WELL_GAP + WELL_MARGIN
    pplus(case, left, left + NPLUS_SIZE)
    well(case, left=left - PSD_MARGIN)
    cases.append(case)
    return cases


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_case(name, rule, count, layer, space, width, run, neighbour):
    """Wide line along y with a neighbour beside it over the run, and N+ Activ by a p-tap left of it."""
    detail = "space %.3f um over a run of %.3f um" % (space / 1000.0, run / 1000.0) if count else ""
    case = Case(name, rule, count, detail)
    case.add(layer, 0, 0, width, run + 2 * LINE_END)
    case.add(layer, width + space, LINE_END, width + space + neighbour, LINE_END + run)
    anchor(case, -ANCHOR_SPACE)
    return case


def wide_cases(prefix, rule, layer, space, width, run, narrow, kinds):
    wide = width + WIDE_MARGIN
    long_run = run + RUN_MARGIN
    short = space - STEP
    variants = {
        "space": ((short, wide,         long_run,       narrow, 1), (space, wide,  long_run,       narrow, 0)),
        "run":   ((short, wide,         run + RUN_STEP, narrow, 1), (short, wide,  run - RUN_STEP, narrow, 0)),
        "width": ((short, width + STEP, long_run,       narrow, 1), (short, width, long_run,       narrow, None)),
        "pair":  ((short, wide,         long_run,       wide,   1), (space, wide,  long_run,       wide,   0)),
    }
    cases = []
    for kind in kinds:
        for verdict, (gap, line, length, neighbour, count) in zip(("fail", "pass"), variants[kind]):
            name = "%s_%s_%s" % (prefix, kind, verdict)
            cases.append(wide_case(name, rule, count, layer, gap, line, length, neighbour))
    return cases


def wide_line_cases(values, topmetal2):
    full = ("space", "run", "width", "pair")
    cases = []
    cases += wide_cases("m1_e", "M1.e", "METAL1", values["M1_E"], values["M1_E_W"], values["M1_E_CR"],
                        values["M1_A"], full)
    cases += wide_cases("m1_f", "M1.f", "METAL1", values["M1_F"], values["M1_F_W"], values["M1_F_CR"],
                        values["M1_A"], full)
    for number, layer in enumerate(rules.METALS_N, 2):
        kinds = full if number == 2 else ("space",)
        cases += wide_cases("mn_e_metal%d" % number, "Mn.e", layer, values["MN_E"], values["MN_E_W"],
                            values["MN_E_CR"], values["MN_A"], kinds)
        cases += wide_cases("mn_f_metal%d" % number, "Mn.f", layer, values["MN_F"], values["MN_F_W"],
                            values["MN_F_CR"], values["MN_A"], kinds)
    cases += wide_cases("tm2_br", "TM2.bR", "TOPMETAL2", topmetal2["TM2_BR"], topmetal2["TM2_BR_W"],
                        topmetal2["TM2_BR_CR"], values["TM2_A"], full)
    return cases


# ----------------------------------------------------------------------------
# Nothing to check
# ----------------------------------------------------------------------------

def nothing_cases(values):
    """An empty cell, one Metal1 box wider than M1.f on its own, and one p-tap and one n-tap on their own."""
    empty = Case("nothing_empty", None, None, "")
    box = Case("nothing_metal_box", None, None, "")
    side = 2 * values["M1_F_W"]
    box.add("METAL1", 0, 0, side, side)
    alone = Case("nothing_tap_only", None, None, "")
    tap(alone, 0)
    ntap = Case("nothing_ntap_only", None, None, "")
    tap_activ(ntap, 0, True)
    well(ntap)
    return [empty, box, alone, ntap]


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

KIT_PLANTED = ("lu_b_whole_20p05", "m1_e_space_fail", "m1_f_space_fail", "mn_e_metal2_space_fail",
               "mn_f_metal2_space_fail", "tm2_br_space_fail")
KIT_CLEAN   = ("lu_b_far_19p95", "m1_e_space_pass", "m1_f_space_pass", "mn_e_metal2_space_pass",
               "mn_f_metal2_space_pass", "tm2_br_space_pass")

# violations the kit's deck does not flag, for a run by hand
KIT_DIFFERS = ("lu_b_far_20p05", "lu_b_between_20p05", "m1_e_pair_fail", "m1_f_pair_fail",
               "mn_e_metal2_pair_fail", "mn_f_metal2_pair_fail", "tm2_br_pair_fail")


def layout_of(name, placed, layers):
    """One top cell with the placed cases at their x offsets."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    for case, x in placed:
        for layer, box in case.shapes:
            cell.shapes(layout.layer(*layers[layer])).insert(box.moved(x, 0))
    return layout


def row(cases, names):
    """The named cases side by side, KIT_GAP apart."""
    by_name = {case.name: case for case in cases}
    placed = []
    x = 0
    for name in names:
        case = by_name.get(name)
        if case is None:
            raise CheckError("no case %s to place" % name)
        box = case.bbox()
        placed.append((case, x - box.left))
        x += box.width() + KIT_GAP
    return placed


def main():
    parser = argparse.ArgumentParser(description="Write limit layouts for checks/rules.py.")
    output_option(parser, "rules_cases")
    options = parser.parse_args()

    try:
        layers, values = rules.tech_file()
        layers = dict(layers, **rules.kit_layers(rules.kit_folder()))
        topmetal2 = rules.topmetal2_rules(values, rules.kit_folder())
        for name in ("M1_A", "MN_A", "TM2_A"):
            if name not in values:
                raise CheckError("%s has no rule %s" % (rules.TECH_JSON, name))
        cases = latchup_a_cases(values["LU_A"]) + latchup_cases(values["LU_B"]) + wide_line_cases(values, topmetal2)
        nothing = nothing_cases(values)
        planted = row(cases, KIT_PLANTED)
        clean = row(cases, KIT_CLEAN)
        limits = row(cases, [case.name for case in cases
                             if case.rule not in ("LU.a", "LU.b") and "_pair_" not in case.name])
        differs = row(cases, KIT_DIFFERS)
    except CheckError as error:
        fail("rules_cases.py", str(error))

    os.makedirs(options.out, exist_ok=True)
    with open(os.path.join(options.out, "expected.txt.part"), "w") as manifest:
        for case in cases:
            write(layout_of(case.name, [(case, 0)], layers), os.path.join(options.out, case.name + ".gds"))
            count = "none" if case.count is None else str(case.count)
            manifest.write("%s|%s|%s|%s\n" % (case.name, case.rule, count, case.detail))
    os.replace(os.path.join(options.out, "expected.txt.part"), os.path.join(options.out, "expected.txt"))

    for case in nothing:
        write(layout_of(case.name, [(case, 0)], layers), os.path.join(options.out, case.name + ".gds"))

    write(layout_of("kit_planted", planted, layers), os.path.join(options.out, "kit_planted.gds"))
    write(layout_of("kit_clean", clean, layers), os.path.join(options.out, "kit_clean.gds"))
    write(layout_of("kit_limits", limits, layers), os.path.join(options.out, "kit_limits.gds"))
    write(layout_of("kit_differs", differs, layers), os.path.join(options.out, "kit_differs.gds"))
    write_garbled(options.out)

    print("rules_cases.py: %d cases, %d with nothing to check, kit_planted, kit_clean, kit_limits, kit_differs "
          "and garbled in %s" % (len(cases), len(nothing), options.out))


main()
