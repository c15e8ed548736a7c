#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vss_metal.py    p-taps and NMOS sources reach VSS through metal
# ----------------------------------------------------------------------------

import os
import sys

# klayout -r puts no script folder on sys.path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import layout_common
from layout_common import CheckError, db

# metal stack from the bottom, each metal with the via above it
STACK = (("METAL1",    "Metal1",    "VIA1"),
         ("METAL2",    "Metal2",    "VIA2"),
         ("METAL3",    "Metal3",    "VIA3"),
         ("METAL4",    "Metal4",    "VIA4"),
         ("METAL5",    "Metal5",    "TOPVIA1"),
         ("TOPMETAL1", "TopMetal1", "TOPVIA2"),
         ("TOPMETAL2", "TopMetal2", None))

METALS      = tuple(metal for metal, _, _ in STACK)
VIAS        = tuple(via for _, _, via in STACK if via)
LABELS      = tuple(metal + suffix for metal in METALS for suffix in ("_PIN", "_TEXT"))
BASE        = ("ACTIV", "GATPOLY", "PSD", "NWELL", "CONT")
LAYERS      = BASE + METALS + VIAS + LABELS
NAMES       = dict((metal, name) for metal, name, _ in STACK)
DEFAULT_NET = "VSS"


def tech_layers(path=layout_common.TECH_JSON):
    return layout_common.tech_layers(LAYERS, path)


def plural(count, one, many):
    return "%d %s" % (count, one if count == 1 else many)


def ordered(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))


def inner_point(region):
    """A point inside the first polygon of a region, from its first trapezoid."""
    for piece in region.decompose_trapezoids_to_region().each():
        return piece.bbox().center()
    return None


# ----------------------------------------------------------------------------
# Pin
# ----------------------------------------------------------------------------

def pin_labels(layout, cell, layers, net):
    """Metal and position of every label named net among the cell's own shapes."""
    found = []
    for metal in METALS:
        for suffix in ("_PIN", "_TEXT"):
            index = layout.find_layer(*layers[metal + suffix])
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == net:
                    found.append((metal, shape.text_pos))
    if not found:
        raise CheckError("no %s label on a metal pin or text layer of the cell" % net)
    return found


# ----------------------------------------------------------------------------
# Taps of each instance
# ----------------------------------------------------------------------------

def drawn_by_instance(layout, cell, layer):
    """Shapes of one layer under the cell, one region for each cell instance that draws them."""
    found = {}
    index = layout.find_layer(*layer)
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            key = (shapes.cell_index(), str(shapes.trans()))
            found.setdefault(key, db.Region()).insert(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return found


class Tap:
    """p-tap Activ drawn by one cell instance, with the contacts drawn by the same instance."""

    def __init__(self, polygon, cont, owner):
        self.region = db.Region(polygon)
        self.cont = cont.overlapping(self.region)
        self.owner = owner


def own_taps(layout, cell, layers, psd, nwell):
    """Taps of each cell instance apart, so that abutting rings of two tiles stay two."""
    activ = drawn_by_instance(layout, cell, layers["ACTIV"])
    cont = drawn_by_instance(layout, cell, layers["CONT"])
    taps = []
    for key, region in activ.items():
        owner = None if key[0] == cell.cell_index() else layout.cell(key[0]).name
        for polygon in ((region & psd) - nwell).merged().each():
            taps.append(Tap(polygon, cont.get(key, db.Region()), owner))
    return sorted(taps, key=lambda tap: (tap.region.bbox().center().y, tap.region.bbox().center().x,
                                         tap.owner or ""))


# ----------------------------------------------------------------------------
# Metal islands
# ----------------------------------------------------------------------------

class Geometry(layout_common.FlatCell):
    """Taps, NMOS diffusion and metal connectivity of one flattened cell."""

    def __init__(self, layout, cell, layers):
        super().__init__(layout, cell)

        def drawn(name):
            return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layers[name])))

        activ = drawn("ACTIV")
        poly = drawn("GATPOLY")
        psd = drawn("PSD")
        nwell = drawn("NWELL")
        cont = drawn("CONT")

        self.ptap = ((activ & psd) - nwell).merged()
        self.ptap_cont = cont.overlapping(self.ptap)
        self.taps = own_taps(layout, cell, layers, psd, nwell)
        nactiv = (activ - nwell - psd).merged()
        self.diffusion = (nactiv.overlapping(poly) - poly).merged()
        self.diffusion_cont = cont.overlapping(self.diffusion)

        # metal and vias alone, so taps, diffusion and the substrate join nothing
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.metal_shapes = dict((name, drawn(name)) for name in METALS)
        self.conductors = {}
        for name in METALS:
            self.conductors[name] = self.netlist.make_layer(self.layout.layer(*layers[name]), name.lower())
        for name in VIAS:
            # shrunk by 1 nm, as the netlist joins touching shapes and a via must overlap its metals
            drawn_via = self.netlist.make_layer(self.layout.layer(*layers[name]), name.lower() + "_drawn")
            self.conductors[name] = drawn_via.sized(-1)
            self.netlist.register(self.conductors[name], name.lower())
        for name in METALS + VIAS:
            self.netlist.connect(self.conductors[name])
        for metal, _, via in STACK:
            if via:
                above = METALS[METALS.index(metal) + 1]
                self.netlist.connect(self.conductors[metal], self.conductors[via])
                self.netlist.connect(self.conductors[via], self.conductors[above])
        self.netlist.extract_netlist()
        self.metal1 = self.metal_shapes["METAL1"].merged()

    def on_metal(self, metal, point):
        """True when the point lies inside or on the edge of the drawn metal."""
        near = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return any(polygon.inside(point) for polygon in self.metal_shapes[metal].interacting(near).merged().each())

    def net_at(self, metal, point):
        return self.netlist.probe_net(self.conductors[metal], point)

    def net_metal1(self, net):
        return self.netlist.shapes_of_net(net, self.conductors["METAL1"], True).merged()

    def corner(self, polygon):
        box = polygon.bbox()
        return self.place(box.left, box.bottom)

    def centre(self, polygon):
        box = polygon.bbox()
        return self.place(box.center().x, box.center().y)


class Island:
    """Metal net cut off from the pin, with the p-taps it touches."""

    def __init__(self, found, net):
        self.metal1 = found.net_metal1(net)
        self.ptap = found.ptap.overlapping(found.ptap_cont.overlapping(self.metal1))
        self.area = self.ptap.area()
        self.box = self.metal1.bbox()


def pin_net(found, labels, net):
    """Metal1 of every island that a label of the pin lies on."""
    metal1 = db.Region()
    for metal, position in labels:
        probed = found.net_at(metal, position) if found.on_metal(metal, position) else None
        if probed is None:
            raise CheckError("%s label at %s lies on no %s" % (
                net, found.place(position.x, position.y), NAMES[metal]))
        metal1 += found.net_metal1(probed)
    return metal1.merged()


def cut_off_islands(found, pin_metal1):
    """Nets of the Metal1 on p-tap contacts that do not reach the pin."""
    islands = {}
    for polygon in found.metal1.overlapping(found.ptap_cont).not_overlapping(pin_metal1).each():
        point = inner_point(db.Region(polygon))
        net = found.net_at("METAL1", point)
        if net is None:
            raise CheckError("Metal1 at %s is on no extracted net" % found.place(point.x, point.y))
        if net.cluster_id not in islands:
            islands[net.cluster_id] = Island(found, net)
    return list(islands.values())


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

class Result:
    def __init__(self, cell, net):
        self.cell = cell
        self.net = net
        self.taps = 0
        self.taps_reached = 0
        self.sources = 0
        self.sources_reached = 0
        self.islands = 0
        self.problems = []


def check(found, labels, net):
    result = Result(found.cell.name, net)
    pin_metal1 = pin_net(found, labels, net)
    islands = cut_off_islands(found, pin_metal1)
    result.islands = len(islands)

    # each tap on contacts of its own, so that a ring abutting a strapped one is not carried by it
    result.taps = len(found.taps)
    for tap in found.taps:
        if not tap.cont.overlapping(pin_metal1).is_empty():
            continue
        owner = " in %s" % tap.owner if tap.owner else ""
        result.problems.append("p-tap Activ at %s (lower left)%s has no Cont on metal that reaches %s"
                               % (found.corner(tap.region), owner, net))
    result.taps_reached = result.taps - len(result.problems)

    # diffusion is on the net once its metal touches a p-tap contact or the pin
    tied = db.Region()
    for island in islands:
        tied += island.metal1
    on_tied = found.diffusion.overlapping(found.diffusion_cont.overlapping(tied))
    failing = on_tied.not_overlapping(found.diffusion_cont.overlapping(pin_metal1))
    result.sources = found.diffusion.overlapping(found.diffusion_cont.overlapping(pin_metal1 + tied)).count()
    result.sources_reached = result.sources - failing.count()
    for region in ordered(failing):
        result.problems.append("NMOS source/drain Activ at %s (centre) is tied to a p-tap by metal "
                               "that does not reach %s" % (found.centre(region), net))

    # every Metal1 on a p-tap contact must reach the pin, also beside a contact that does
    if islands:
        # largest p-tap area first, then lowest and leftmost, so equal areas give one answer
        worst = min(islands, key=lambda island: (-island.area, island.box.bottom, island.box.left))
        corner = found.place(worst.box.left, worst.box.bottom)
        area = worst.area * found.dbu * found.dbu
        which = "the cut-off island" if len(islands) == 1 else "worst of %d cut-off islands" % len(islands)
        result.problems.append("%s is the Metal1 at %s (lower left), on %.3f um2 of p-tap" % (which, corner, area))
    return result


def summary(result):
    taps = plural(result.taps, "p-tap region", "p-tap regions")
    sources = plural(result.sources, "NMOS source/drain region", "NMOS source/drain regions")
    if result.taps_reached < result.taps:
        taps = "%d of %s" % (result.taps_reached, taps)
    if result.sources_reached < result.sources:
        sources = "%d of %s" % (result.sources_reached, sources)
    line = "vss_metal %s: %s and %s on %s reach it through metal" % (result.cell, taps, sources, result.net)
    if result.islands:
        line += ", and %s" % plural(result.islands, "Metal1 island on p-tap does not", "Metal1 islands on p-tap do not")
    return line


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(argv):
    parser = layout_common.argument_parser(
        "vss_metal.py", "Check that every p-tap and NMOS source on VSS reaches the VSS pin through metal.")
    parser.add_argument("--net", default=DEFAULT_NET, metavar="NAME",
                        help="label of the pin (default: %s)" % DEFAULT_NET)
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv)

    def measure(layers, layout, cell):
        labels = pin_labels(layout, cell, layers, options.net)
        result = check(Geometry(layout, cell, layers), labels, options.net)
        return [summary(result)], result.problems

    return layout_common.run("vss_metal", options, tech_layers, measure)


if "gds" in globals():
    # klayout -zz -r vss_metal.py -rd gds=FILE, which passes no argv
    arguments = layout_common.klayout_arguments(globals())
    if globals().get("net"):
        arguments += ["--net", globals()["net"]]
    sys.exit(main(arguments))
elif __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
