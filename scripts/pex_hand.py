#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pex_hand.py    one Metal3 track by hand against both extractions
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

from pex_netlist import NetlistError, Names, read_kpex, read_schematic
from wiring_cap import read_subcircuit, wiring_ff

DESCRIPTION = """\
Measures the net NET of CELL in a layout, which must be one Metal3 rectangle
and no other metal, and computes its capacitance to substrate by hand from the
kit's nominal Metal3 figures, C = W L Ca + 2 (W + L) Cf. Ca is the area and
Cf the perimeter (fringe) capacitance of the rows defaultareacap and
defaultperimeter of allm3 metal3 in the variant () of the extract section of
the kit's Magic technology file.

Each extraction's wiring capacitance of NET, the sum of the capacitors on it,
must lie within the tolerance (default 0.25) of the hand value, which a
factor of 2 either way misses.

The script fails on a missing or garbled layout, technology file or netlist,
a net that is not one Metal3 rectangle, and a figure that the technology file
does not give."""

# the metal stack up to Metal5, joined through its vias
STACK = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49), ("Metal4", 50),
         ("Via4", 66), ("Metal5", 67)]
LABEL_DATATYPE = 25


class HandError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit figures
# ----------------------------------------------------------------------------

def metal3_figures(path):
    """Area (aF/um2) and perimeter (aF/um) capacitance of Metal3 to substrate in the nominal variant."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"cannot read {path}: {error}")
    figures, inside = {}, False
    for line in lines:
        words = line.split()
        if words[:1] == ["variants"]:
            inside = words[1:] == ["()"]
            continue
        if inside and len(words) == 4 and words[1:3] == ["allm3", "metal3"] and \
                words[0] in ("defaultareacap", "defaultperimeter"):
            try:
                figures[words[0]] = float(words[3])
            except ValueError:
                raise HandError(f"{path}: unparsed figure '{line.strip()}'")
    for key in ("defaultareacap", "defaultperimeter"):
        if key not in figures:
            raise HandError(f"{path} gives no {key} of allm3 metal3 in the variant ()")
    return figures["defaultareacap"], figures["defaultperimeter"]


# ----------------------------------------------------------------------------
# Track
# ----------------------------------------------------------------------------

def measure(path, cell_name, net_name):
    """Width and length in um of the one Metal3 rectangle that the net NET is."""
    if not os.path.isfile(path):
        raise HandError(f"cannot read {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise HandError(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise HandError(f"{path} holds no cell {cell_name}")

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(number, 0), name) for name, number in STACK}
    for name, layer in layers.items():
        extractor.connect(layer)
    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name, number in STACK[::2]:
        extractor.connect(layers[name], extractor.make_text_layer(layout.layer(number, LABEL_DATATYPE), name + "_label"))
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell_name)
    nets = [net for net in circuit.each_net() if net.expanded_name().lower() == net_name.lower()]
    if len(nets) != 1:
        raise HandError(f"{path}: {len(nets)} nets are labelled {net_name} in {cell_name}, not one")
    for name, _ in STACK:
        shapes = extractor.shapes_of_net(nets[0], layers[name], True).merged()
        if name != "Metal3" and not shapes.is_empty():
            raise HandError(f"net {net_name} is not one Metal3 rectangle: it has {name}")
        if name == "Metal3" and (shapes.count() != 1 or not next(iter(shapes.each())).is_box()):
            raise HandError(f"net {net_name} is not one Metal3 rectangle: its Metal3 is {shapes.count()} polygons")
    box = extractor.shapes_of_net(nets[0], layers["Metal3"], True).merged().bbox()
    sides = sorted((box.width() * layout.dbu, box.height() * layout.dbu))
    return sides[0], sides[1]


# ----------------------------------------------------------------------------
# Extractions
# ----------------------------------------------------------------------------

def kpex_ff(path, cell, net, schematic):
    names = Names(read_schematic(schematic, cell), cell)
    total, found = 0.0, False
    for where, first, second, farads in read_kpex(path, cell).capacitors:
        ends = {names.resolve(first, where).lower(), names.resolve(second, where).lower()}
        if net.lower() in ends:
            total, found = total + farads, True
    if not found:
        raise NetlistError(f"the kpex netlist holds no capacitor on net {net}")
    return total * 1e15


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="layout of the track")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--magic", required=True, help="Magic's netlist of the cell")
    parser.add_argument("--kpex", required=True, help="klayout-pex's netlist of the cell")
    parser.add_argument("--schematic", required=True, help="folder that holds CELL.spice")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                       "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"),
                        help="the kit's Magic extract technology file")
    parser.add_argument("--tolerance", type=float, default=0.25)
    arguments = parser.parse_args()
    if not 0 < arguments.tolerance < 0.5:
        parser.error("--tolerance must lie between 0 and 0.5, or a factor of 2 would pass")

    try:
        area_cap, perimeter_cap = metal3_figures(arguments.tech)
        width, length = measure(arguments.gds, arguments.cell, arguments.net)
        hand = (width * length * area_cap + 2 * (width + length) * perimeter_cap) / 1000
        capacitors, nodes = read_subcircuit(arguments.magic, arguments.cell)
        extracted = [("magic", wiring_ff(capacitors, nodes, arguments.net, arguments.cell)),
                     ("kpex", kpex_ff(arguments.kpex, arguments.cell, arguments.net, arguments.schematic))]
    except (HandError, NetlistError) as error:
        sys.stderr.write(f"pex_hand: {error}\n")
        sys.exit(1)

    print(f"track: Metal3 {width:.3f} um by {length:.3f} um")
    print(f"table: area {area_cap:g} aF/um2, fringe {perimeter_cap:g} aF/um")
    print(f"hand_ff = {hand:.4f}")
    missed = []
    for name, value in extracted:
        ratio = value / hand
        print(f"{name}_ff = {value:.4f}, {name}/hand = {ratio:.3f}")
        if abs(ratio - 1) > arguments.tolerance:
            missed.append(f"{name}/hand {ratio:.3f}")
    if missed:
        sys.stderr.write(f"pex_hand: net {arguments.net}: {', '.join(missed)}, beyond 1 +- {arguments.tolerance:g}\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
