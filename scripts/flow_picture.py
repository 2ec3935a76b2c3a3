# ---------------------------------------------------------------------------
# scripts/flow_picture.py   Picture of the routed sar_control
# ---------------------------------------------------------------------------
import os
import sys

import pya

GDS = os.environ.get("FLOW_GDS", "build/flow/results/ihp-sg13g2/sar_control/base/6_final.gds")
PNG = os.environ.get("FLOW_PNG", "doc/sar_control_layout.png")
LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"flow_picture: no layout at {GDS}, run make flow first")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 800)
print(f"picture written to {PNG}")
