"""Renders build/layout/switch_core.gds to doc/switch_core.png with the PDK's KLayout layer colours.

Magic cannot draw its layer styles without a display, so the picture comes from KLayout.
Run after `make layout`: $PYTHON_EXE doc/render_layout.py
"""
import os

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/layout/switch_core.gds", True)
view.load_layer_props(os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/switch_core.png", 900, 680)
