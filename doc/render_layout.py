# after make layout: $PYTHON_EXE doc/render_layout.py
# magic draws no layer styles without a display, so KLayout renders the GDS copy instead
import os

import klayout.lay as lay

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/layout/switch_core.gds", True)
view.load_layer_props(os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/switch_core.png", 900, 680)
