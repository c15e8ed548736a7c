#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py    latch-up and wide-line spacing check of a layout
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import sys

# klayout -r puts no script folder on sys.path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import layout_common
from layout_common import TECH_JSON, CheckError, db

KIT_DRC      = "ihp-sg13g2/libs.tech/klayout/tech/drc"
KIT_RULES    = "rule_decks/sg13g2_tech_default.json"
KIT_LAYERS   = "rule_decks/layers_def.drc"

# 1024 sides keep the disk within 0.1 nm of a 20 um circle before rounding to the grid
DISK_SIDES   = 1024

# LU.a walk inside NWell in nm, in the kit's steps of 0.1 um with its acute-limit corners
WALK_STEP    = 100
WALK_MODE    = 3

LATCHUP_LAYERS = ("ACTIV", "PSD", "NWELL", "PWELL_BLOCK", "CONT", "SALBLOCK")
DEVICE_LAYERS  = ("ACTIV", "POLYRES", "RES", "MIM")
METALS_N       = ("METAL2", "METAL3", "METAL4", "METAL5")
LAYER_NAMES    = {"METAL1": "Metal1", "METAL2": "Metal2", "METAL3": "Metal3", "METAL4": "Metal4",
                  "METAL5": "Metal5", "TOPMETAL2": "TopMetal2"}


class WideRule:
    """Space beside a line wider than a width over a parallel run above a length."""

    def __init__(self, name, metals, where, space, width, run, excluded=None):
        self.name = name
        self.metals = metals
        self.where = where
        self.space = space
        self.width = width
        self.run = run
        self.excluded = excluded


# ----------------------------------------------------------------------------
# Tech file
# ----------------------------------------------------------------------------

RULE_NAMES = ("LU_A", "LU_B",
              "M1_E", "M1_E_W", "M1_E_CR", "M1_F", "M1_F_W", "M1_F_CR",
              "MN_E", "MN_E_W", "MN_E_CR", "MN_F", "MN_F_W", "MN_F_CR")


def tech_file(path=TECH_JSON):
    """Layers and the rules in nm, from the generated tech file."""
    data = layout_common.tech_data(path)
    layers = layout_common.layer_table(path, data)
    rules = layout_common.number_table(path, data, "rules", "rule")

    layout_common.require_layers(path, layers, LATCHUP_LAYERS + ("METAL1", "TOPMETAL2") + METALS_N)
    missing = [name for name in RULE_NAMES if name not in rules]
    if missing:
        raise CheckError("%s has no rule %s" % (path, ", ".join(missing)))
    return layers, rules


# ----------------------------------------------------------------------------
# Kit rule deck
# ----------------------------------------------------------------------------

KIT_LAYER_LINE  = r"^%s = get_polygons\((\d+), (\d+)\)\s*$"
TOPMETAL2_RULES = (("TM2_BR", "TM2_bR"), ("TM2_BR_W", "TM2_bR_w"), ("TM2_BR_CR", "TM2_bR_cr"))

# ind_drw is kept out of the TM2.bR wide line, and nsd_block takes the n-type from Activ outside pSD
KIT_LAYER_NAMES = (("IND", "ind_drw"), ("NSD_BLOCK", "nsd_block"))


def kit_folder():
    return os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", KIT_DRC)


def topmetal2_rules(rules, folder):
    """TM2.bR values in nm, from the tech file when it has them, else from the kit's deck."""
    present = [name for name, _ in TOPMETAL2_RULES if name in rules]
    if len(present) == len(TOPMETAL2_RULES):
        return dict((name, rules[name]) for name in present)
    if present:
        raise CheckError("%s has %s but not every TM2.bR value" % (TECH_JSON, ", ".join(present)))
    return kit_rules(folder)


def kit_rules(folder):
    """TM2.bR values in nm from the value file of the kit's deck."""
    path = os.path.join(folder, KIT_RULES)
    try:
        with open(path) as source:
            values = json.load(source)["drc_rules"]
    except OSError as error:
        raise CheckError("cannot read the kit's rule values %s (%s)" % (path, error.strerror))
    except (ValueError, KeyError, TypeError):
        raise CheckError("%s is not a rule value file with a drc_rules table" % path)
    if not isinstance(values, dict):
        raise CheckError("%s is not a rule value file with a drc_rules table" % path)

    rules = {}
    for name, key in TOPMETAL2_RULES:
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CheckError("%s has no number for %s" % (path, key))
        nm = value * 1000.0
        if abs(nm - round(nm)) > 1e-6 or nm <= 0:
            raise CheckError("%s gives %s = %r um, not a positive whole nm" % (path, key, value))
        rules[name] = int(round(nm))
    return rules


def kit_layers(folder):
    """Layers that the tech file lacks, from the kit's layer definitions."""
    path = os.path.join(folder, KIT_LAYERS)
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise CheckError("cannot read the kit's layer definitions %s (%s)" % (path, error.strerror))

    layers = {}
    for name, kit_name in KIT_LAYER_NAMES:
        pattern = re.compile(KIT_LAYER_LINE % kit_name)
        found = [match for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            raise CheckError("%s defines %s %d times, expected once" % (path, kit_name, len(found)))
        layers[name] = (int(found[0].group(1)), int(found[0].group(2)))
    return layers


def wide_rules(rules, topmetal2):
    value = dict(rules, **topmetal2)
    return (
        WideRule("M1.e",   ("METAL1",),    "Metal1",           value["M1_E"],   value["M1_E_W"],   value["M1_E_CR"]),
        WideRule("M1.f",   ("METAL1",),    "Metal1",           value["M1_F"],   value["M1_F_W"],   value["M1_F_CR"]),
        WideRule("Mn.e",   METALS_N,       "Metal2 to Metal5", value["MN_E"],   value["MN_E_W"],   value["MN_E_CR"]),
        WideRule("Mn.f",   METALS_N,       "Metal2 to Metal5", value["MN_F"],   value["MN_F_W"],   value["MN_F_CR"]),
        WideRule("TM2.bR", ("TOPMETAL2",), "TopMetal2",        value["TM2_BR"], value["TM2_BR_W"], value["TM2_BR_CR"],
                 excluded="IND"),
    )


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

class Flat(layout_common.FlatCell):
    """Flattened copy of one cell with merged regions by layer."""

    def __init__(self, layout, cell, layers):
        super().__init__(layout, cell)
        self.layers = layers

    def region(self, name):
        if name not in self.layers:
            raise CheckError("the tech file has no Layer %s" % name)
        layer, datatype = self.layers[name]
        index = self.layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region.insert(self.cell.shapes(index))
        region.merge()
        return region

    def units(self, nm, label):
        """A length in nm as a whole number of database units."""
        units = nm / (1000.0 * self.dbu)
        if abs(units - round(units)) > 1e-9:
            raise CheckError("%s of %d nm is off the %g um database grid" % (label, nm, self.dbu))
        return int(round(units))

    def um(self, units):
        return units * self.dbu


# ----------------------------------------------------------------------------
# Latch-up
# ----------------------------------------------------------------------------

def disk(radius):
    points = []
    for step in range(DISK_SIDES):
        angle = 2.0 * math.pi * step / DISK_SIDES
        points.append(db.Point(int(round(radius * math.cos(angle))), int(round(radius * math.sin(angle)))))
    return db.Polygon(points)


def halo(taps, radius):
    """Taps grown by a disk, edge by edge, which is far faster than whole polygons."""
    circle = disk(radius)
    covered = db.Region()
    for tap in taps.each():
        for edge in tap.each_edge():
            covered.insert(circle.minkowski_sum(edge, False))
    return (covered + taps).merged()


def farthest(region, taps, limit):
    """Largest distance of any point of region to taps, to 1 database unit."""
    box = region.bbox()
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))

    # upper bound from the nearest tap vertex
    reach = min(max(corner.distance(point) for corner in corners)
                for tap in taps.each() for point in tap.each_point_hull())
    near = db.Region([tap for tap in taps.each() if tap.bbox().enlarged(int(math.ceil(reach)) + 2).overlaps(box)])

    def beyond(radius):
        return region - halo(near, radius)

    low = limit
    high = int(math.ceil(reach)) + 2
    while not beyond(high).is_empty():
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, beyond(low).bbox().center()


def beyond_reach(flat, parts, taps, limit, rule, device, tap):
    """Violation of each part with a point farther than limit from every tap, by index."""
    outer = db.Region(parts) - halo(taps, limit)
    found = {}
    for index, part in enumerate(parts):
        if (db.Region(part) & outer).is_empty():
            continue
        distance, point = farthest(db.Region(part), taps, limit)
        found[index] = "%s Activ at %s: %s reaches %.3f um from the nearest %s, over %g um" % (
            rule, flat.place(point.x, point.y), device, flat.um(distance), tap, flat.um(limit))
    return found


def without_taps(flat, parts, rule, device, tap):
    problems = []
    for part in parts:
        centre = part.bbox().center()
        problems.append("%s Activ at %s: %s with no %s in the cell" % (rule, flat.place(centre.x, centre.y), device, tap))
    return problems


def walk(taps, well, step, count):
    """Taps grown inside the well in count steps, so that no reach leaves it."""
    grown = taps
    for _ in range(count):
        grown = grown.sized(step, WALK_MODE) & well
    return grown


def walk_on(parts, grown, well, step, count):
    """Steps at which the walk goes on to cover each part, None for a part that it never reaches."""
    found = dict((index, None) for index in parts)
    left = set(parts)
    while left:
        area = grown.area()
        grown = grown.sized(step, WALK_MODE) & well
        count += 1
        for index in [index for index in left if (db.Region(parts[index]) - grown).is_empty()]:
            found[index] = count
            left.remove(index)
        if grown.area() == area:
            break
    return found


def latchup_a(flat, rules):
    """LU.a, P+ Activ inside NWell held to n-taps both in a straight line and along its NWell."""
    limit_nm = rules["LU_A"]
    limit = flat.units(limit_nm, "LU.a")
    step = flat.units(WALK_STEP, "LU.a walk step")
    if limit % step:
        raise CheckError("LU.a of %d nm is no whole number of walk steps of %d nm" % (limit_nm, WALK_STEP))
    activ = flat.region("ACTIV")
    psd = flat.region("PSD")
    nwell = flat.region("NWELL")

    # P+ Activ keeps its gate area, as the kit's pact_fet does
    parts = list((activ & psd & nwell).merged().each())
    if not parts:
        return None

    # the kit's n-tap is N+ Activ inside NWell less SalBlock, here held to its contacts as for LU.b
    nplus = activ - psd - flat.region("NSD_BLOCK") - flat.region("SALBLOCK")
    taps = (nplus & nwell).merged().overlapping(flat.region("CONT"))
    if taps.is_empty():
        return without_taps(flat, parts, "LU.a", "P+ Activ", "n-tap")
    straight = beyond_reach(flat, parts, taps, limit, "LU.a", "P+ Activ", "n-tap")

    # the kit's deck grows the taps inside NWell, so a tap in another well or round a notch is out of reach
    grown = walk(taps, nwell, step, limit // step)
    short = dict((index, part) for index, part in enumerate(parts) if not (db.Region(part) - grown).is_empty())
    walked = walk_on(short, grown, nwell, step, limit // step)

    def place(index):
        centre = (db.Region(short[index]) - grown).bbox().center()
        return flat.place(centre.x, centre.y)

    problems = []
    for index in range(len(parts)):
        if index in short and walked[index] is None:
            problems.append("LU.a Activ at %s: P+ Activ with no n-tap in its NWell" % place(index))
        elif index in straight:
            problems.append(straight[index])
        elif index in short:
            problems.append("LU.a Activ at %s: P+ Activ lies %.1f um from the nearest n-tap along NWell, over %g um"
                            % (place(index), flat.um(walked[index] * step), limit_nm / 1000.0))
    return problems


def latchup_b(flat, rules):
    """LU.b, N+ Activ outside NWell held to p-taps in a straight line."""
    limit = flat.units(rules["LU_B"], "LU.b")
    activ = flat.region("ACTIV")
    psd = flat.region("PSD")
    outside = flat.region("NWELL") + flat.region("PWELL_BLOCK")

    # N+ Activ keeps its gate area, as the kit's nact_fet does
    parts = list((activ - psd - outside).merged().each())
    if not parts:
        return None

    taps = ((activ & psd) - outside).merged().overlapping(flat.region("CONT"))
    if taps.is_empty():
        return without_taps(flat, parts, "LU.b", "N+ Activ", "p-tap")
    found = beyond_reach(flat, parts, taps, limit, "LU.b", "N+ Activ", "p-tap")
    return [found[index] for index in sorted(found)]


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def projection(first, second):
    """Length of the projection of second on first, clipped to first, as in the kit's deck."""
    if first.is_degenerate() or second.is_degenerate():
        return 0.0, (first.p1.x, first.p1.y)
    dx, dy = first.dx(), first.dy()
    square = float(dx) * dx + float(dy) * dy

    def parameter(point):
        value = ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / square
        return min(1.0, max(0.0, value))

    start, end = parameter(second.p1), parameter(second.p2)
    middle = (start + end) / 2.0
    centre = (first.p1.x + dx * middle, first.p1.y + dy * middle)
    return math.sqrt(square) * abs(end - start), centre


def nearest_on(edge, x, y):
    dx, dy = edge.dx(), edge.dy()
    square = float(dx) * dx + float(dy) * dy
    value = ((x - edge.p1.x) * dx + (y - edge.p1.y) * dy) / square
    value = min(1.0, max(0.0, value))
    return edge.p1.x + dx * value, edge.p1.y + dy * value


def edge_key(edge):
    ends = sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
    return tuple(ends)


def wide_line(flat, rule):
    space = flat.units(rule.space, rule.name + " space")
    width = flat.units(rule.width, rule.name + " width")
    run = flat.units(rule.run, rule.name + " run")
    if width % 2:
        raise CheckError("%s width of %d database units is odd and has no half-width sizing" % (rule.name, width))

    excluded = db.Region()
    if rule.excluded:
        excluded = flat.region(rule.excluded)

    problems = []
    checked = False
    for metal_name in rule.metals:
        metal = flat.region(metal_name)
        if metal.is_empty():
            continue

        # parts wider than the width, of which only one with an edge longer than the run can fail
        wide = (metal - excluded).sized(-width // 2).sized(width // 2)
        if not any(edge.length() > run for edge in wide.edges().each()):
            continue
        checked = True

        # a run above the threshold is one database unit more, as in the kit's deck
        # shielding off, because the wide copy's own edges shield every gap between two wide lines
        pairs = metal.separation_check(wide, space, whole_edges=True, min_projection=run + 1, shielded=False)

        # two wide lines give each gap twice
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
            if key in seen:
                continue
            seen.add(key)

            forward, centre = projection(pair.first, pair.second)
            backward, other = projection(pair.second, pair.first)
            if backward > forward:
                forward, centre = backward, other
                near = nearest_on(pair.first, *centre)
            else:
                near = nearest_on(pair.second, *centre)

            # middle of the gap
            x = (centre[0] + near[0]) / 2.0
            y = (centre[1] + near[1]) / 2.0
            problems.append("%s %s at %s: space %.3f um over a run of %.3f um beside a line wider than %g um, "
                            "under %g um"
                            % (rule.name, LAYER_NAMES[metal_name], flat.place(x, y), flat.um(pair.distance()),
                               flat.um(forward), rule.width / 1000.0, rule.space / 1000.0))
    return sorted(problems) if checked else None


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

class Result:
    """Each rule as its name, its text, its violations and, when it has nothing to check, the reason."""

    def __init__(self, cell):
        self.cell = cell
        self.rules = []
        self.problems = []

    def add(self, name, text, problems, reason):
        self.rules.append((name, text, problems or [], reason if problems is None else None))
        self.problems += problems or []


def check(flat, rules, topmetal2):
    result = Result(flat.cell.name)
    result.add("LU.a", "P+ Activ within %g um of an n-tap" % (rules["LU_A"] / 1000.0),
               latchup_a(flat, rules), "no P+ Activ inside NWell")
    result.add("LU.b", "N+ Activ within %g um of a p-tap" % (rules["LU_B"] / 1000.0),
               latchup_b(flat, rules), "no N+ Activ outside NWell")
    for rule in wide_rules(rules, topmetal2):
        text = "%s space %g um beside a line wider than %g um over a run above %g um" % (
            rule.where, rule.space / 1000.0, rule.width / 1000.0, rule.run / 1000.0)
        reason = "no %s line wider than %g um over a run above %g um" % (
            rule.where, rule.width / 1000.0, rule.run / 1000.0)
        result.add(rule.name, text, wide_line(flat, rule), reason)

    # nothing to check is no pass
    if all(flat.region(name).is_empty() for name in DEVICE_LAYERS):
        result.problems.append("the cell holds no Activ, resistor or MIM capacitor, so there is nothing to check")
    elif all(reason for _, _, _, reason in result.rules):
        result.problems.append("no rule has anything to check, so the cell fails")
    return result


def summary(result):
    lines = []
    for name, text, problems, reason in result.rules:
        if reason:
            lines.append("rules %s: %-6s nothing to check, %s" % (result.cell, name, reason))
            continue
        plural = "" if len(problems) == 1 else "s"
        lines.append("rules %s: %-6s %d violation%s (%s)" % (result.cell, name, len(problems), plural, text))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(argv):
    parser = layout_common.argument_parser("rules.py", "LU.a, LU.b and wide-line spacing check of a GDS layout.")
    return parser.parse_args(argv)


def prepare():
    layers, rules = tech_file()
    folder = kit_folder()
    topmetal2 = topmetal2_rules(rules, folder)
    return dict(layers, **kit_layers(folder)), rules, topmetal2


def measure(prepared, layout, cell):
    layers, rules, topmetal2 = prepared
    result = check(Flat(layout, cell, layers), rules, topmetal2)
    return summary(result), result.problems


def main(argv):
    return layout_common.run("rules", parse(argv), prepare, measure)


if "gds" in globals():
    # klayout -zz -r rules.py -rd gds=FILE, which passes no argv
    sys.exit(main(layout_common.klayout_arguments(globals())))
elif __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
