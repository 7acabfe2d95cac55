# Renders doc/CELL.png from build/layout/CELL.gds: klayout -zz -r layout/render.py
# (lna_core), or with -rd cell=lna_macro
import os

import pya

name = globals().get("cell", "lna_core")
kit = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"
view = pya.LayoutView()
view.load_layout(f"build/layout/{name}.gds", 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(f"doc/{name}.png", 900, 900)
