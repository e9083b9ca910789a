# ============================================================================
# gadroop_plot.py  PNG of the drawn core for the documents
# ============================================================================

import os

import pya

source = os.environ.get("GDS", "build/layout/gadroop_core.gds")
target = os.environ.get("PNG", "doc/gadroop_core.png")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 900, 900)
