# ============================================================================
# png.py -- generates the PNG view of the mixer_core layout
# ============================================================================

import os
import sys

import pya

GDS = "build/gds/mixer_core.gds"
PNG = "doc/mixer_core_layout.png"
WIDTH = 600
HEIGHT = 1000

if not os.path.exists(GDS):
    sys.exit(f"png.py: {GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS)
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"png.py: wrote {PNG}")
