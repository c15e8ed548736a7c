# ----------------------------------------------------------------------------
# render.py    PNG picture of a GDS cell with the kit's layer colours
# ----------------------------------------------------------------------------
# klayout -zz -r scripts/render.py -rd gds=FILE -rd png=FILE [-rd cell=NAME] [-rd width=PIXELS]
#     [-rd window=X0,Y0,X1,Y1 in um]

import os
import sys

import pya

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

width = int(globals().get("width") or 2400)
view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
if globals().get("cell"):
    layout = view.cellview(0).layout()
    found = layout.cell(cell)
    if found is None:
        sys.stderr.write("render.py: no cell %s in %s\n" % (cell, gds))
        sys.exit(1)
    view.cellview(0).cell = found
# the view has no window of its own, so the picture's shape comes from the box shown
if globals().get("window"):
    x0, y0, x1, y1 = (float(v) for v in window.split(","))
    box = pya.DBox(x0, y0, x1, y1)
else:
    box = view.cellview(0).cell.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print("wrote %s (%d by %d)" % (png, width, height))
