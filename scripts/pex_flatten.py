#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pex_flatten.py    flat copy of a cell for klayout-pex
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

from pex_netlist import NetlistError, blocks, read_schematic

DESCRIPTION = """\
Writes OUT/CELL.gds, a copy of CELL flattened to one cell, and OUT/CELL.cdl,
the CDL views of CELL and of the project subcircuits it calls, for
klayout-pex.

klayout-pex extracts no cap_cmim from the hierarchical layout, as the shared
Metal5 plate of the capacitor tile lies in another cell than the unit's own
plate, and names the inner nets of the tiles $N. In the flat copy every label
names its net. A label inside a block instance of the schematic, such as
XOTA of multa_afe, is renamed INSTANCE.NET when it names an inner net of the
block and removed when it names a port, which the label of the level above
names.

The script fails on a missing layout, cell or view, a block with no layout
cell or placed more than once, a block that calls subcircuits of its own and
a label of a block that names no net of its schematic."""

# labels of the metal layers, as the kit's LVS deck reads them
LABEL_DATATYPE = 25


def fail(message):
    sys.stderr.write(f"pex_flatten: {message}\n")
    sys.exit(1)


def placements(layout, parent, target, known):
    """Times that the cell TARGET is placed in the tree under PARENT."""
    index = parent.cell_index()
    if index == target:
        return 1
    if index not in known:
        known[index] = sum(instance.size() * placements(layout, layout.cell(instance.cell_index), target, known)
                           for instance in parent.each_inst())
    return known[index]


def rename_labels(layout, cell, instance, block):
    ports = {port.lower() for port in block.ports}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if not shape.is_text():
                continue
            name = shape.text_string
            if name.lower() in ports:
                shapes.erase(shape)
            elif name.lower() in block.nets:
                text = shape.text
                text.string = f"{instance}.{block.nets[name.lower()]}"
                shape.text = text
            else:
                fail(f"label {name} of {block.name} names no net of its schematic")


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="layout, such as build/gds/multa_afe.gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="folder of the SPICE views, such as build/spice")
    parser.add_argument("--cdl", required=True, help="folder of the CDL views, such as build/cdl")
    parser.add_argument("--out", required=True, help="folder to write CELL.gds and CELL.cdl into")
    arguments = parser.parse_args()
    cell_name = arguments.cell

    try:
        subcircuits = read_schematic(arguments.schematic, cell_name)
    except NetlistError as error:
        fail(str(error))
    if not os.path.isfile(arguments.gds):
        fail(f"cannot read {arguments.gds}")
    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.cell(cell_name)
    if top is None:
        fail(f"{arguments.gds} holds no cell {cell_name}")

    # ------------------------------------------------------------ blocks ----

    for _, (instance, block, _) in sorted(blocks(subcircuits, cell_name).items()):
        inner = [model for _, _, model, _ in block.calls if model.lower() in subcircuits]
        if inner:
            fail(f"block {block.name} calls {', '.join(inner)}, whose labels the flat copy cannot name")
        cell = layout.cell(block.name)
        placed = placements(layout, top, cell.cell_index(), {}) if cell is not None else 0
        if placed == 0:
            fail(f"{cell_name} of {arguments.gds} places no cell {block.name}")
        if placed != 1:
            fail(f"{cell_name} places {block.name} {placed} times, so its labels cannot name one instance")
        cell.flatten(-1, True)
        rename_labels(layout, cell, instance, block)

    # ------------------------------------------------------------ write -----

    top.flatten(-1, True)
    for other in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(other)
    os.makedirs(arguments.out, exist_ok=True)
    layout.write(os.path.join(arguments.out, cell_name + ".gds"))

    views = []
    for name in sorted(subcircuit.name for subcircuit in subcircuits.values()):
        path = os.path.join(arguments.cdl, name + ".cdl")
        try:
            with open(path) as handle:
                views.append(handle.read())
        except OSError as error:
            fail(f"cannot read {path}: {error.strerror}")
    with open(os.path.join(arguments.out, cell_name + ".cdl"), "w") as handle:
        handle.write("\n".join(views))


if __name__ == "__main__":
    main()
