import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Only the layers that show the floorplan, so the PNG stays readable and small.
shown = {"64/18", "64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20",
         "71/20", "89/44"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

for layer in view.each_layer():
    source = layer.source.split("@")[0]
    layer.visible = source in shown

# The image keeps the cell's aspect ratio within 1600 pixels on its long side.
box = view.cellview(0).layout().top_cell().dbbox()
width, height = (1600, max(200, round(1600 * box.height() / box.width()))) if box.width() >= box.height() \
    else (max(200, round(1600 * box.width() / box.height())), 1600)
view.zoom_fit()
view.save_image(png, width, height)
