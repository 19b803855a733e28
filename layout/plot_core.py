"""Layout pictures for the docs"""

# Generates the layout pictures in doc from build/gds (make layout-png).
# Usage: plot_core.py GDS PNG [WIDTH HEIGHT], size in pixels.

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
height = int(sys.argv[4]) if len(sys.argv) > 4 else 520
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the layout with the kit's layer colours
print(f"plotting {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# hide markers and labels, which clutter a picture this small
for node in view.each_layer():
    source = node.source
    if any(tag in source for tag in ("/5@", "235/4", "81/", "122/16")):
        node.visible = False

view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
