"""Layout image"""

import os

import pya

# Run through KLayout, which sets gds and png, for example
#   klayout -zz -rd gds=build/gds/flag_latch.gds -rd png=doc/flag_latch.png \
#       -r scripts/layout_image.py

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900

# Layers shown: diffusion, tap, nwell, poly, li, metal1 to metal3 and the contacts
SHOWN = {(65, 20), (65, 44), (64, 20), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}

print(f"layout_image: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# Hide the markers
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
height = int(WIDTH * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"layout_image: wrote {png}, {WIDTH} x {height} pixels")
