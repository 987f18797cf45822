import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# METALS AND RESISTORS ONLY
# Implants, blocks and markers would bury the picture and swell the file.
shown = {5, 8, 10, 30, 31, 50, 67, 126, 128}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown and layer.source_datatype == 0
view.zoom_fit()
view.save_image(png, 1600, 900)
