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

# p-tap and N+ Activ in nm
TAP_WIDTH    = 1000
TAP_HEIGHT   = 3000
NPLUS_SIZE   = 1000
NPLUS_GAP    = 1000
METAL_PAD    = 400
PSD_MARGIN   = 180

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
# LU.b
# ----------------------------------------------------------------------------

def tap(case, left, with_cont=True):
    """p-tap of one contact with its Activ spanning y 0 to TAP_HEIGHT."""
    right = left + TAP_WIDTH
    case.add("ACTIV", left, 0, right, TAP_HEIGHT)
    case.add("PSD", left - PSD_MARGIN, -PSD_MARGIN, right + PSD_MARGIN, TAP_HEIGHT + PSD_MARGIN)
    if with_cont:
        x, y = left + TAP_WIDTH // 2, TAP_HEIGHT // 2
        case.add("CONT", x - CNT_A // 2, y - CNT_A // 2, x + CNT_A // 2, y + CNT_A // 2)
        case.add("METAL1", x - METAL_PAD // 2, y - METAL_PAD // 2, x + METAL_PAD // 2, y + METAL_PAD // 2)
    return right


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
    """An empty cell, one Metal1 box wider than M1.f on its own, and one p-tap on its own."""
    empty = Case("nothing_empty", None, None, "")
    box = Case("nothing_metal_box", None, None, "")
    side = 2 * values["M1_F_W"]
    box.add("METAL1", 0, 0, side, side)
    alone = Case("nothing_tap_only", None, None, "")
    tap(alone, 0)
    return [empty, box, alone]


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
        topmetal2 = rules.topmetal2_rules(values, rules.kit_folder())
        for name in ("M1_A", "MN_A", "TM2_A"):
            if name not in values:
                raise CheckError("%s has no rule %s" % (rules.TECH_JSON, name))
        cases = latchup_cases(values["LU_B"]) + wide_line_cases(values, topmetal2)
        nothing = nothing_cases(values)
        planted = row(cases, KIT_PLANTED)
        clean = row(cases, KIT_CLEAN)
        limits = row(cases, [case.name for case in cases if case.rule != "LU.b" and "_pair_" not in case.name])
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
