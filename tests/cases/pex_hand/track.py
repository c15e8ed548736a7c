#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# track.py    one Metal3 track over substrate, for the hand calculation
# ----------------------------------------------------------------------------

import argparse

import klayout.db as db

parser = argparse.ArgumentParser(description="Writes the cell hand_m3: net A, one Metal3 track of WIDTH by "
                                             "LENGTH um over bare substrate, and a p-tap VSS 30 um away.")
parser.add_argument("gds")
parser.add_argument("--width", type=float, default=0.3)
parser.add_argument("--length", type=float, default=100.0)
parser.add_argument("--stub", action="store_true", help="add a Metal2 stub under the track, joined by a Via2")
arguments = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("hand_m3")
layer = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_label": (8, 25),
    "via2": (29, 0), "metal2": (10, 0), "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_label": (30, 25)}.items()}
width, length = round(arguments.width * 1000), round(arguments.length * 1000)

# ---------------------------------------------------------------- track -----

cell.shapes(layer["metal3"]).insert(db.Box(0, 0, length, width))
cell.shapes(layer["metal3_pin"]).insert(db.Box(0, 0, width, width))
cell.shapes(layer["metal3_label"]).insert(db.Text("A", db.Trans(db.Vector(width // 2, width // 2))))
if arguments.stub:
    cell.shapes(layer["metal2"]).insert(db.Box(length - 2000, -100, length, width + 100))
    cell.shapes(layer["via2"]).insert(db.Box(length - 300, 55, length - 110, 245))

# ---------------------------------------------------------------- tap -------
# beyond the 8 um side halo of both extractions

bottom = -30000
cell.shapes(layer["activ"]).insert(db.Box(0, bottom, 2000, bottom + 1000))
cell.shapes(layer["psd"]).insert(db.Box(-300, bottom - 300, 2300, bottom + 1300))
cell.shapes(layer["metal1"]).insert(db.Box(0, bottom, 2000, bottom + 1000))
cell.shapes(layer["metal1_pin"]).insert(db.Box(0, bottom, 2000, bottom + 1000))
for left in range(300, 1800, 360):
    cell.shapes(layer["cont"]).insert(db.Box(left, bottom + 420, left + 160, bottom + 580))
cell.shapes(layer["metal1_label"]).insert(db.Text("VSS", db.Trans(db.Vector(1000, bottom + 500))))

layout.write(arguments.gds)
