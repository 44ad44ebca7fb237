# ----------------------------------------------------------------------------
# flow_layout.py : draws doc/plots/flow_layout.png from the routed logic
# ----------------------------------------------------------------------------
#
# Generates doc/plots/flow_layout.png. Run `make flow-plot` from the
# project's root after `make flow`; FLOW_GDS names another routed GDS.

import glob
import os

from doc.plots.layout_png import draw

PNG = "doc/plots/flow_layout.png"
WIDTH = 560

# Metal2 to Metal5 and the two top metals of the power grid, bottom to top
SHOWN = ["10/0", "30/0", "50/0", "67/0", "126/0", "134/0"]


def routed_gds():
    if os.environ.get("FLOW_GDS"):
        return os.environ["FLOW_GDS"]
    found = sorted(glob.glob("build/flow-sim/**/results/ihp-sg13g2/phy_byte/base/6_final.gds",
                             recursive=True))
    if not found:
        raise RuntimeError("no routed GDS under build/flow-sim; run make flow first")
    return found[-1]


draw(routed_gds(), PNG, SHOWN, WIDTH, texts=False, margin_um=1)
