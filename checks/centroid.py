#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# centroid.py    common-centroid check of a device pair
# ----------------------------------------------------------------------------

import math
import os
import sys

# klayout -r puts no script folder on sys.path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import layout_common
from layout_common import CheckError, db

DEVICE_CLASS  = "sg13_hv_nmos"
GATE          = db.DeviceClassMOS4Transistor.TERMINAL_G
BULK          = db.DeviceClassMOS4Transistor.TERMINAL_B
DEFAULT_GATES = ("INP", "INN")
DEFAULT_LIMIT = 5.0

CONDUCTORS    = ("ACTIV", "GATPOLY", "CONT", "METAL1", "VIA1", "METAL2", "VIA2", "METAL3")
PORT_METALS   = ("METAL1", "METAL2", "METAL3")
MARKERS       = ("THICKGATEOX", "PSD", "NWELL")
LAYERS        = CONDUCTORS + MARKERS + tuple(metal + kind for metal in PORT_METALS for kind in ("_PIN", "_TEXT"))


def tech_layers(path=layout_common.TECH_JSON):
    return layout_common.tech_layers(LAYERS, path)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

class Extraction(layout_common.FlatCell):
    """Flat MOS extraction of one cell with nets named by its port labels."""

    def __init__(self, layout, cell, layers):
        # flatten a copy to put every device of the leaves on top-level nets
        super().__init__(layout, cell)

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.l2n = l2n

        def polygons(name):
            return l2n.make_polygon_layer(self.layout.layer(*layers[name]), name.lower())

        def texts(name):
            return l2n.make_text_layer(self.layout.layer(*layers[name]), name.lower())

        drawn = {name: polygons(name) for name in CONDUCTORS + MARKERS}
        activ = drawn["ACTIV"]
        poly = drawn["GATPOLY"]

        gate = ((poly & activ) & drawn["THICKGATEOX"]) - drawn["PSD"] - drawn["NWELL"]
        diffusion = (activ - poly) - drawn["PSD"] - drawn["NWELL"]
        ptap = (activ & drawn["PSD"]) - drawn["NWELL"]
        l2n.register(gate, "gate")
        l2n.register(diffusion, "diffusion")
        l2n.register(ptap, "ptap")

        # empty bulk layer, filled with bulk terminals by the extractor
        bulk = l2n.make_layer("bulk")

        extractor = db.DeviceExtractorMOS4Transistor(DEVICE_CLASS)
        l2n.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": poly, "W": bulk})

        # connectivity
        for layer in (poly, diffusion, ptap):
            l2n.connect(layer)
            l2n.connect(layer, drawn["CONT"])
        stack = ["CONT", "METAL1", "VIA1", "METAL2", "VIA2", "METAL3"]
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(drawn[lower])
            l2n.connect(drawn[lower], drawn[upper])
        l2n.connect(drawn["METAL3"])

        # port labels
        for metal in PORT_METALS:
            pin = polygons(metal + "_PIN")
            label = texts(metal + "_TEXT")
            l2n.connect(pin)
            l2n.connect(pin, drawn[metal])
            l2n.connect(drawn[metal], label)
            l2n.connect(pin, label)

        l2n.connect_global(bulk, "BULK")
        l2n.connect_global(ptap, "BULK")
        l2n.extract_netlist()

        self.circuit = l2n.netlist().circuit_by_name(self.cell.name)
        if self.circuit is None:
            raise CheckError("extraction gave no circuit for %s" % self.cell.name)

        self.devices = list(self.circuit.each_device())
        self.gate_terminal = {}
        for net in self.circuit.each_net():
            for terminal in net.each_terminal():
                if terminal.terminal_id() == GATE:
                    self.gate_terminal[terminal.device().id()] = terminal

    def names(self, net):
        return set(name for name in net.name.split(",") if name) if net.name else set()

    def named_nets(self):
        found = set()
        for net in self.circuit.each_net():
            found.update(self.names(net))
        return sorted(found)

    def gate_net(self, device):
        return device.net_for_terminal(GATE)

    def bulk_net(self, device):
        return device.net_for_terminal(BULK)

    def gate_centre(self, device):
        """Area and area centre of a device's gate, in database units."""
        terminal = self.gate_terminal.get(device.id())
        if terminal is None:
            raise CheckError("device %s has no gate terminal shape" % device.expanded_name())
        area = moment_x = moment_y = 0.0
        for region in self.l2n.shapes_of_terminal(terminal).values():
            for polygon in region.each_merged():
                contours = [list(polygon.each_point_hull())]
                contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
                for points in contours:
                    for first, second in zip(points, points[1:] + points[:1]):
                        cross = float(first.x) * second.y - float(second.x) * first.y
                        area += cross
                        moment_x += (first.x + second.x) * cross
                        moment_y += (first.y + second.y) * cross
        if area == 0.0:
            raise CheckError("device %s has a gate of zero area" % device.expanded_name())
        return abs(area) / 2.0, moment_x / (3.0 * area), moment_y / (3.0 * area)

    def location(self, device):
        _, x, y = self.gate_centre(device)
        return self.place(x, y)


def group_centre(extraction, devices):
    total = weighted_x = weighted_y = 0.0
    for device in devices:
        area, x, y = extraction.gate_centre(device)
        total += area
        weighted_x += area * x
        weighted_y += area * y
    return weighted_x / total, weighted_y / total


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

class Result:
    def __init__(self, cell, gates):
        self.cell = cell
        self.gates = gates
        self.halves = ([], [])
        self.distance_nm = None
        self.problems = []


def check(extraction, gates, limit_nm):
    result = Result(extraction.cell.name, gates)

    for device in extraction.devices:
        net = extraction.gate_net(device)
        names = extraction.names(net)
        on = [half for half, gate in enumerate(gates) if gate in names]
        if len(on) == 2:
            result.problems.append("device %s at %s has its gate on a net that carries both %s and %s"
                                   % (device.expanded_name(), extraction.location(device), gates[0], gates[1]))
        elif on:
            result.halves[on[0]].append(device)
        elif net.cluster_id != extraction.bulk_net(device).cluster_id:
            result.problems.append("device %s at %s has its gate on net %s, which is neither %s, %s nor its bulk net"
                                   % (device.expanded_name(), extraction.location(device),
                                      net.expanded_name(), gates[0], gates[1]))

    first, second = result.halves
    if not first and not second:
        named = ", ".join(extraction.named_nets()) or "none"
        raise CheckError("no device has its gate on %s or %s (named nets: %s)" % (gates[0], gates[1], named))

    if len(first) != len(second):
        result.problems.append("unequal device counts, A (%s) has %d devices and B (%s) has %d"
                               % (gates[0], len(first), gates[1], len(second)))

    if first and second:
        first_x, first_y = group_centre(extraction, first)
        second_x, second_y = group_centre(extraction, second)
        distance = math.hypot(first_x - second_x, first_y - second_y)
        result.distance_nm = distance * extraction.dbu * 1000.0
        if result.distance_nm > limit_nm:
            result.problems.append("centroid distance %.2f nm is over the limit of %g nm"
                                   % (result.distance_nm, limit_nm))
    return result


def summary(result, limit_nm):
    first, second = result.halves
    if result.distance_nm is None:
        distance = "no distance"
    else:
        distance = "distance %.2f nm" % result.distance_nm
    return "centroid %s: A %d devices, B %d devices, %s (limit %g nm)" % (
        result.cell, len(first), len(second), distance, limit_nm)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(argv):
    parser = layout_common.argument_parser("centroid.py", "Common-centroid check of a device pair in a GDS layout.")
    parser.add_argument("--gates", nargs=2, metavar=("A", "B"), default=list(DEFAULT_GATES),
                        help="gate port labels of the two devices (default: INP INN)")
    parser.add_argument("--limit-nm", type=float, default=DEFAULT_LIMIT,
                        help="largest centroid distance in nm (default: 5)")
    options = parser.parse_args(argv)
    if options.gates[0] == options.gates[1]:
        parser.error("--gates needs two different labels")
    if not options.limit_nm >= 0.0:
        parser.error("--limit-nm must be zero or more")
    return options


def klayout_arguments(variables):
    """Arguments given as klayout -rd variables: gds, cell, gates, limit_nm."""
    argv = layout_common.klayout_arguments(variables)
    if variables.get("gates"):
        argv += ["--gates"] + variables["gates"].split()
    if variables.get("limit_nm"):
        argv += ["--limit-nm", variables["limit_nm"]]
    return argv


def main(argv):
    options = parse(argv)

    def measure(layers, layout, cell):
        result = check(Extraction(layout, cell, layers), options.gates, options.limit_nm)
        return [summary(result, options.limit_nm)], result.problems

    return layout_common.run("centroid", options, tech_layers, measure)


if "gds" in globals():
    # klayout -zz -r centroid.py -rd gds=FILE, which passes no argv
    sys.exit(main(klayout_arguments(globals())))
elif __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
