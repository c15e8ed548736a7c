#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# centroid_cases.py    prim_pair variants for the centroid check
# ----------------------------------------------------------------------------

import argparse
import os
import shutil

# cases_common first, for it puts checks/ on sys.path
from cases_common import REPOSITORY, CheckError, db, fail, output_option, write, write_garbled
import centroid
import layout_common

DEFAULT_GDS = os.path.join(REPOSITORY, "build/gds/prim_pair.gds")
GATES       = ("INP", "INN")
SHIFTS_NM   = (25, 21, 19, 15)


# ----------------------------------------------------------------------------
# Units of the source layout
# ----------------------------------------------------------------------------

class Source:
    def __init__(self, path, layers):
        self.path = path
        self.layers = layers
        self.layout = layout_common.read_gds(path)
        self.cell = layout_common.find_cell(self.layout, None, path)
        self.extraction = centroid.Extraction(self.layout, self.cell, layers)
        self.halves = {}
        for gate in GATES:
            devices = [device for device in self.extraction.devices
                       if gate in self.extraction.names(self.extraction.gate_net(device))]
            if not devices:
                raise CheckError("%s has no device with its gate on %s" % (path, gate))
            self.halves[gate] = sorted(devices, key=self.position)

    def position(self, device):
        _, x, y = self.extraction.gate_centre(device)
        return (y, x)

    def gate_point(self, device):
        _, x, y = self.extraction.gate_centre(device)
        return db.DPoint(x, y)


def leaf_instance(layout, cell, layers, point, device_name):
    """The one leaf instance of the top cell whose GatPoly holds the point."""
    poly = layout.layer(*layers["GATPOLY"])
    holders = [instance for instance in cell.each_inst()
               if db.DBox(instance.bbox_per_layer(poly)).contains(point)]
    if len(holders) != 1:
        raise CheckError("%d leaf instances of %s hold the gate of device %s"
                         % (len(holders), cell.name, device_name))
    return holders[0]


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

def edited(source, device, edit):
    layout = layout_common.read_gds(source.path)
    cell = layout.cell(source.cell.name)
    edit(leaf_instance(layout, cell, source.layers, source.gate_point(device), device.expanded_name()))
    return layout


def counts(layout, cell_name, layers):
    extraction = centroid.Extraction(layout, layout.cell(cell_name), layers)
    result = centroid.check(extraction, GATES, float("inf"))
    return len(result.halves[0]), len(result.halves[1]), result


def moved(source, device, shift_nm):
    shift = shift_nm / (1000.0 * source.layout.dbu)
    if shift != round(shift):
        raise CheckError("a shift of %d nm is off the %g um database grid" % (shift_nm, source.layout.dbu))
    layout = edited(source, device, lambda instance: instance.transform(db.Trans(int(round(shift)), 0)))

    # moved unit must keep its gate on INP through the top-cell gate head
    first, second, result = counts(layout, source.cell.name, source.layers)
    if (first, second) != (len(source.halves[GATES[0]]), len(source.halves[GATES[1]])) or result.problems:
        raise CheckError("a unit moved by %d nm leaves A %d and B %d devices%s"
                         % (shift_nm, first, second,
                            "".join(", " + problem for problem in result.problems)))
    return layout


def deleted(source, device, half):
    layout = edited(source, device, lambda instance: instance.delete())
    first, second, _ = counts(layout, source.cell.name, source.layers)
    expected = [len(source.halves[GATES[0]]), len(source.halves[GATES[1]])]
    expected[half] -= 1
    if [first, second] != expected:
        raise CheckError("deleting one unit of %s leaves A %d and B %d devices, not %d and %d"
                         % (GATES[half], first, second, expected[0], expected[1]))
    return layout


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write prim_pair variants for checks/centroid.py.")
    parser.add_argument("--gds", default=DEFAULT_GDS, help="source layout (default: build/gds/prim_pair.gds)")
    output_option(parser, "centroid_cases")
    options = parser.parse_args()

    try:
        source = Source(options.gds, centroid.tech_layers())
        a_unit = source.halves[GATES[0]][0]
        b_unit = source.halves[GATES[1]][0]
        variants = {"a_moved_%dnm" % shift: moved(source, a_unit, shift) for shift in SHIFTS_NM}
        variants["a_deleted"] = deleted(source, a_unit, 0)
        variants["b_deleted"] = deleted(source, b_unit, 1)
    except CheckError as error:
        fail("centroid_cases.py", str(error))

    os.makedirs(options.out, exist_ok=True)
    shutil.copyfile(options.gds, os.path.join(options.out, "clean.gds"))
    for name, layout in sorted(variants.items()):
        write(layout, os.path.join(options.out, name + ".gds"))
    write_garbled(options.out)

    print("centroid_cases.py: %d cases in %s, A unit %s and B unit %s edited"
          % (len(variants) + 2, options.out, source.extraction.location(a_unit),
             source.extraction.location(b_unit)))


main()
