# Renders doc/lna_core.png from build/layout/lna_core.gds: klayout -zz -r layout/render.py
import os

import pya

kit = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"
view = pya.LayoutView()
view.load_layout("build/layout/lna_core.gds", 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/lna_core.png", 700, 1100)
