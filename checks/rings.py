#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rings.py    guard-ring check of every device
# ----------------------------------------------------------------------------

import os
import sys

# klayout -r puts no script folder on sys.path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import layout_common
from layout_common import db

LAYERS = ("ACTIV", "GATPOLY", "PSD", "NWELL", "CONT", "THICKGATEOX", "POLYRES", "RES", "MIM")

# device kind, ring kind and ring kind of the other device
KINDS   = (("NMOS", "p-tap", "n-tap"),
           ("PMOS", "n-tap", "p-tap"))
ARTICLE = {"p-tap": "a", "n-tap": "an"}

# devices without a gate, each held to the ring of its well
PASSIVES = (("resistor", "resistors"),
            ("MIM capacitor", "MIM capacitors"))


def tech_layers(path=layout_common.TECH_JSON):
    return layout_common.tech_layers(LAYERS, path)


# ----------------------------------------------------------------------------
# Devices and rings
# ----------------------------------------------------------------------------

def holes(taps):
    """One region for each hole of each merged tap polygon."""
    found = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            found.append(db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
    return found


class Geometry(layout_common.FlatCell):
    """Gates and tap rings of one flattened cell."""

    def __init__(self, layout, cell, layers):
        # flatten a copy to bring the gates of the leaves into the top cell
        super().__init__(layout, cell)

        def drawn(name):
            index = self.layout.layer(*layers[name])
            return db.Region(self.cell.begin_shapes_rec(index))

        activ = drawn("ACTIV")
        poly = drawn("GATPOLY")
        psd = drawn("PSD")
        nwell = drawn("NWELL")
        cont = drawn("CONT")
        self.thick = drawn("THICKGATEOX")

        gate = poly & activ
        self.gates = {
            "NMOS": (gate - nwell - psd).merged(),
            "PMOS": ((gate & nwell) & psd).merged(),
        }
        self.unknown = (gate - self.gates["NMOS"] - self.gates["PMOS"]).merged()
        self.nwell = nwell
        self.passives = {
            "resistor": (drawn("POLYRES") + drawn("RES")).merged(),
            "MIM capacitor": drawn("MIM").merged(),
        }

        # keep taps touching only at a corner apart, as a point closes no ring
        ptap = ((activ & psd) - nwell).merged(True, 0)
        ntap = (((activ & nwell) - psd) - poly).merged(True, 0)
        self.holes = {
            "p-tap": holes(ptap.interacting(cont)),
            "n-tap": holes(ntap.interacting(cont)),
        }

    def enclosed(self, gate, ring):
        region = db.Region(gate)
        return any((region - hole).is_empty() for hole in self.holes[ring])

    def location(self, polygon):
        centre = polygon.bbox().center()
        return self.place(centre.x, centre.y)

    def oxide(self, polygon):
        return "thin-oxide" if (db.Region(polygon) & self.thick).is_empty() else "thick-oxide"

    def well_ring(self, polygon):
        """n-tap for a device wholly inside NWell, else p-tap."""
        return "n-tap" if (db.Region(polygon) - self.nwell).is_empty() else "p-tap"


def ordered(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

class Result:
    def __init__(self, cell):
        self.cell = cell
        self.counts = {}
        self.inside = {}
        self.rings = {}
        self.unknown = 0
        self.problems = []

    def empty(self):
        return not any(self.counts.values()) and not self.unknown


def check(found):
    result = Result(found.cell.name)

    for kind, ring, other in KINDS:
        gates = ordered(found.gates[kind])
        result.counts[kind] = len(gates)
        result.inside[kind] = 0
        for gate in gates:
            if found.enclosed(gate, ring):
                result.inside[kind] += 1
                continue
            problem = "%s %s at %s lies in no closed %s ring" % (
                found.oxide(gate), kind, found.location(gate), ring)
            if found.enclosed(gate, other):
                problem += ", only in %s %s ring" % (ARTICLE[other], other)
            result.problems.append(problem)

    for gate in ordered(found.unknown):
        result.unknown += 1
        if (db.Region(gate) & found.nwell).is_empty():
            reason = "in pSD outside NWell"
        else:
            reason = "inside NWell without pSD"
        result.problems.append("GatPoly on Activ at %s is neither NMOS nor PMOS (%s)"
                               % (found.location(gate), reason))

    for kind, _ in PASSIVES:
        devices = ordered(found.passives[kind])
        result.counts[kind] = len(devices)
        result.inside[kind] = 0
        result.rings[kind] = set()
        for device in devices:
            ring = found.well_ring(device)
            result.rings[kind].add(ring)
            if found.enclosed(device, ring):
                result.inside[kind] += 1
            else:
                result.problems.append("%s at %s lies in no closed %s ring" % (kind, found.location(device), ring))

    # nothing to check is no pass
    if result.empty():
        result.problems.append("nothing to check, so the cell fails")
    return result


def summary(result):
    if result.empty():
        return "rings %s: no MOS, resistor or MIM capacitor" % result.cell

    parts = []
    for kind, ring, _ in KINDS:
        count = result.counts[kind]
        inside = result.inside[kind]
        if count == 0:
            parts.append("0 %s" % kind)
        elif inside == count:
            parts.append("%d %s in %s rings" % (count, kind, ring))
        else:
            parts.append("%d of %d %s in %s rings" % (inside, count, kind, ring))
    if result.unknown:
        parts.append("%d %s of neither kind" % (result.unknown, "gate" if result.unknown == 1 else "gates"))
    for kind, kinds in PASSIVES:
        count = result.counts[kind]
        if count == 0:
            continue
        name = kind if count == 1 else kinds
        rings = " and ".join(sorted(result.rings[kind]))
        if result.inside[kind] == count:
            parts.append("%d %s in %s rings" % (count, name, rings))
        else:
            parts.append("%d of %d %s in %s rings" % (result.inside[kind], count, name, rings))
    return "rings %s: %s" % (result.cell, ", ".join(parts))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(argv):
    parser = layout_common.argument_parser(
        "rings.py", "Guard-ring check of every MOS, resistor and MIM capacitor in a GDS layout.")
    return parser.parse_args(argv)


def measure(layers, layout, cell):
    result = check(Geometry(layout, cell, layers))
    return [summary(result)], result.problems


def main(argv):
    return layout_common.run("rings", parse(argv), tech_layers, measure)


if "gds" in globals():
    # klayout -zz -r rings.py -rd gds=FILE, which passes no argv
    sys.exit(main(layout_common.klayout_arguments(globals())))
elif __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
