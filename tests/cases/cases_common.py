# ----------------------------------------------------------------------------
# cases_common.py    paths and GDS output shared by the case writers
# ----------------------------------------------------------------------------

import argparse
import os
import sys

REPOSITORY = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(REPOSITORY, "checks"))

import layout_common
from layout_common import CheckError, db

GARBLED = b"\x7fMULTA\x00\x13\x37\xfe\xed\x00\x01"


def fail(program, message):
    sys.stderr.write("%s: %s\n" % (program, message))
    sys.exit(1)


# contact size, space and tap enclosure, as the case writers draw them
try:
    RULES = layout_common.tech_rules(("CNT_A", "CNT_B", "CNT_C"))
except CheckError as error:
    fail("cases_common.py", str(error))
CNT_A, CNT_B, CNT_C = RULES["CNT_A"], RULES["CNT_B"], RULES["CNT_C"]


def output_option(parser, folder):
    parser.add_argument("--out", default=os.path.join(REPOSITORY, "build", folder),
                        help="output folder (default: build/%s)" % folder)


def write(layout, path, timestamps=True):
    """GDS written under a .part name, then renamed into place."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = timestamps
    partial = path + ".part"
    layout.write(partial, options)
    os.replace(partial, path)


def write_garbled(out):
    with open(os.path.join(out, "garbled.gds"), "wb") as stream:
        stream.write(GARBLED)


def write_cases(program, description, argv, tech_layers, case_type, cases, extra=()):
    """Write every case built by case_type and the makers in cases, then each
    extra writer given (layers, folder), then a garbled GDS, into --out."""
    folder = program[:-len(".py")]
    parser = argparse.ArgumentParser(description=description)
    output_option(parser, folder)
    options = parser.parse_args(argv)

    try:
        layers = tech_layers()
    except CheckError as error:
        fail(program, str(error))

    os.makedirs(options.out, exist_ok=True)
    for make in cases:
        case = case_type(make.__name__, layers)
        make(case)
        case.save(options.out)
    for writer in extra:
        writer(layers, options.out)
    write_garbled(options.out)

    print("%s: %d cases in %s" % (program, len(cases) + len(extra) + 1, options.out))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def spread(low, high, pitch):
    count = (high - low) // pitch + 1
    start = low + ((high - low) - (count - 1) * pitch) // 2
    return [start + k * pitch for k in range(count)]


def contact_row(box):
    """Contacts along the centre of a tap bar, in the long direction."""
    pitch = CNT_A + CNT_B
    contacts = db.Region()
    if box.width() >= box.height():
        y = box.center().y - CNT_A // 2
        for x in spread(box.left + CNT_C, box.right - CNT_C - CNT_A, pitch):
            contacts.insert(db.Box(x, y, x + CNT_A, y + CNT_A))
    else:
        x = box.center().x - CNT_A // 2
        for y in spread(box.bottom + CNT_C, box.top - CNT_C - CNT_A, pitch):
            contacts.insert(db.Box(x, y, x + CNT_A, y + CNT_A))
    return contacts


def ring_sides(inner, outer):
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
