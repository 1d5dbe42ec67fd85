# after make flow: $PYTHON_EXE doc/render_flow.py
import os

import klayout.lay as lay

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
index = view.load_layout("build/flow/results/sky130hd/arundo_ctrl/base/6_final.gds", True)
view.load_layer_props(os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# fill and tap cells hide the logic, so they are left out of the picture
layout = view.cellview(index).layout()
top = layout.top_cell()
for instance in list(top.each_inst()):
    name = instance.cell.name
    if "__fill_" in name or "__tapvpwrvgnd_" in name:
        top.erase(instance)

view.max_hier()
view.zoom_fit()
view.save_image("doc/arundo_ctrl.png", 480, 480)
