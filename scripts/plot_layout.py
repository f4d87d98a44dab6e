# Plots a built GDS to a PNG with the kit's layer colours; run it under klayout -zz.
#   klayout -zz -rd gds=build/layout/sa_row.gds -rd png=doc/sa_row_layout.png -r scripts/plot_layout.py
# Optional: -rd width=1200 (pixels), -rd window="x1 y1 x2 y2" (um) to plot part of the cell.

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("plot_layout: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: no such GDS: {gds}")
width = int(globals().get("width", "1200"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"plot_layout: no layer properties at {properties}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fill layers, markers and text layers only clutter a small plot.
hidden = ("fill", "nofill", "text", "pin", "txt", "drw_pin", "bound", "filler", "noqrc", "recog")
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    name = (node.name + " " + node.source).lower()
    if any(word in name for word in hidden):
        node.visible = False
    layer.next()

top = view.active_cellview().layout().top_cell()
if "window" in globals():
    x1, y1, x2, y2 = (float(value) for value in window.split())
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = top.dbbox().enlarged(0.5, 0.5)
height = max(1, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height}) from {gds}, cell {top.name}")
