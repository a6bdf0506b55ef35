# Layout picture

import os
import sys

import pya

# Generator of doc/mux_slice.png, run by make layout-png as
#   klayout -zz -r scripts/layout_png.py -rd gds=build/layout/mux_slice.gds -rd png=doc/mux_slice.png
WIDTH = 1600
LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers drawn, by GDS layer and datatype: n-well, diffusion, tap, poly, local interconnect,
# metal 1 to 3 and the port labels
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 5), (69, 5)}

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("layout_png: pass -rd gds=FILE -rd png=FILE")

print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars(LAYERS))
view.max_hier()

# Hide every layer but the routing and device layers
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    visible = info is not None and (info.layer, info.datatype) in SHOWN
    properties.visible = visible
    view.set_layer_properties(iterator, properties)
    iterator.next()

box = layout.top_cell().dbbox().enlarged(1.0, 1.5)
height = round(WIDTH * box.height() / box.width())
print(f"layout_png: writing {png} at {WIDTH} by {height} pixels")
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"layout_png: {os.path.getsize(png)} bytes")
