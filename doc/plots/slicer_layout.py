# ----------------------------------------------------------------------------
# slicer_layout.py : draws doc/plots/slicer_layout.png from the slicer's GDS
# ----------------------------------------------------------------------------
#
# Generates doc/plots/slicer_layout.png. Run `make layout-plot` from the
# project's root, which builds build/layout/rx_slicer.gds first.

import os

from doc.plots.layout_png import draw

GDS = "build/layout/rx_slicer.gds"
PNG = "doc/plots/slicer_layout.png"
WIDTH = 700

# Layers shown, bottom to top
SHOWN = ["1/0", "5/0", "14/0", "31/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0", "10/2", "30/2"]

if not os.path.isfile(GDS):
    raise RuntimeError(f"{GDS} is missing; run make layout first")

draw(GDS, PNG, SHOWN, WIDTH, texts=True, margin_um=0.5)
