# ============================================================================
# plot.py             picture of the vco_core layout
# ============================================================================
# Draws doc/vco_core_layout.png (600 x 600) from build/layout/vco_core.gds
# with the kit's layer colours. Run from the project's root, after
# make layout:
#   $PYTHON_EXE layout/plot.py
import os
import sys

import klayout.lay as lay

GDS = "build/layout/vco_core.gds"
PNG = "doc/vco_core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.set_config("text-visible", "false")   # the generators' pin names clutter it
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 600, 600)
print(f"wrote {PNG}")
