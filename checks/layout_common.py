# ----------------------------------------------------------------------------
# layout_common.py    tech file, GDS input and runs shared by the checks
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

REPOSITORY   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH_JSON    = os.path.join(REPOSITORY, "tech/sg13g2.json")
GDS_HEADER   = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tech file
# ----------------------------------------------------------------------------

def unique_members(path):
    def members(pairs):
        table = {}
        for name, value in pairs:
            if name in table:
                raise CheckError("%s gives %s twice" % (path, name))
            table[name] = value
        return table
    return members


def tech_data(path=TECH_JSON):
    """The generated tech file, read by json.load."""
    try:
        with open(path) as source:
            data = json.load(source, object_pairs_hook=unique_members(path))
    except OSError as error:
        raise CheckError("cannot read the tech file %s (%s)" % (path, error.strerror))
    except ValueError as error:
        raise CheckError("%s is not valid JSON (%s)" % (path, error))
    if not isinstance(data, dict):
        raise CheckError("%s holds no JSON object" % path)
    return data


def whole_number(path, label, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CheckError("%s: %s is %s, not a whole number" % (path, label, json.dumps(value)))
    return value


def layer_table(path, data):
    """Layer and datatype by constant name, such as ACTIV."""
    entries = data.get("layers")
    if not isinstance(entries, list):
        raise CheckError("%s has no list of layers" % path)

    layers = {}
    for entry in entries:
        name = entry.get("constant") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise CheckError("%s: layer entry without a constant name: %s" % (path, json.dumps(entry)))
        if name in layers:
            raise CheckError("%s gives the layer %s twice" % (path, name))
        layers[name] = (whole_number(path, "the layer of " + name, entry.get("layer")),
                        whole_number(path, "the datatype of " + name, entry.get("datatype")))
    return layers


def number_table(path, data, table, label):
    """One table of whole numbers, such as the rules in nm."""
    values = data.get(table)
    if not isinstance(values, dict):
        raise CheckError("%s has no table %s" % (path, table))
    return dict((name, whole_number(path, "%s %s" % (label, name), value)) for name, value in values.items())


def require_layers(path, layers, needed):
    missing = sorted(set(needed) - set(layers))
    if missing:
        raise CheckError("%s has no Layer %s" % (path, ", ".join(missing)))


def tech_layers(needed, path=TECH_JSON):
    """Layer and datatype of every layer of the generated tech file."""
    layers = layer_table(path, tech_data(path))
    require_layers(path, layers, needed)
    return layers


def tech_rules(needed, path=TECH_JSON):
    """Rules in nm of the generated tech file."""
    rules = number_table(path, tech_data(path), "rules", "rule")
    missing = [name for name in needed if name not in rules]
    if missing:
        raise CheckError("%s has no rule %s" % (path, ", ".join(missing)))
    return rules


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_gds(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError("cannot read %s (%s)" % (path, error.strerror))
    if header != GDS_HEADER:
        raise CheckError("%s is not a GDS file (no GDS header record)" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("%s is not a readable GDS (%s)" % (path, str(error).splitlines()[0]))
    if layout.cells() == 0:
        raise CheckError("%s holds no cell" % path)
    return layout


def find_cell(layout, name, path):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError("cell %s not found in %s" % (name, path))
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError("%s has %d top cells (%s), so name one with --cell" % (path, len(tops), names))
    return tops[0]


class FlatCell:
    """Flattened copy of one cell, which brings the shapes of the leaves to the top."""

    def __init__(self, layout, cell):
        self.layout = db.Layout()
        self.layout.assign(layout)
        self.cell = self.layout.cell(cell.name)
        self.cell.flatten(-1, True)
        self.dbu = self.layout.dbu

    def place(self, x, y):
        return "(%.3f, %.3f) um" % (x * self.dbu, y * self.dbu)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def argument_parser(prog, description):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("--cell", metavar="TOP", help="top cell (default: the only top cell)")
    return parser


def klayout_arguments(variables):
    """Arguments given as klayout -rd variables: gds, cell."""
    argv = [variables["gds"]]
    if variables.get("cell"):
        argv += ["--cell", variables["cell"]]
    return argv


def run(name, options, prepare, measure):
    """Exit code of one check, with the summary of measure on stdout and its findings on stderr."""
    label = name
    try:
        prepared = prepare()
        layout = read_gds(options.gds)
        cell = find_cell(layout, options.cell, options.gds)
        label = "%s %s" % (name, cell.name)
        lines, problems = measure(prepared, layout, cell)
    except CheckError as error:
        sys.stderr.write("%s: %s\n" % (label, error))
        return 1

    for line in lines:
        print(line)
    sys.stdout.flush()
    for problem in problems:
        sys.stderr.write("%s: %s\n" % (label, problem))
    return 1 if problems else 0
