# ----------------------------------------------------------------------------
# slicer_layout.py : draws doc/plots/slicer_layout.png from the slicer's GDS
# ----------------------------------------------------------------------------
#
# Generates doc/plots/slicer_layout.png. Run `make layout-plot` from the
# project's root, which builds build/layout/rx_slicer.gds first.

import os

import pya

GDS = "build/layout/rx_slicer.gds"
PNG = "doc/plots/slicer_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 700

# Layers shown, bottom to top
SHOWN = ["1/0", "5/0", "14/0", "31/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0", "10/2", "30/2"]

if not os.path.isfile(GDS):
    raise RuntimeError(f"{GDS} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = layer.source_layer >= 0 and f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box.enlarged(0.5, 0.5), False)
print(f"wrote {PNG}, {WIDTH} x {height} pixels")
