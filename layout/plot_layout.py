# ----------------------------------------------------------------------------
# plot_layout.py    generates the layout picture doc/cp_core_layout.png
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.resize(600, 1260)
view.max_hier()
view.zoom_fit()

# Implants, markers and the boundary hide the devices, so they stay off.
hidden = {"93/44", "94/20", "95/20", "125/44", "78/44", "235/4", "81/4", "81/23"}
for layer in view.each_layer():
    if layer.source.split("@")[0] in hidden:
        layer.visible = False

view.save_image(png, 600, 1260)
