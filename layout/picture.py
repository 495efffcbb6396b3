import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# device names and heat markers of the PCells only clutter the picture
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer in (51, 63):
        layers.current().visible = False
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
width = 1000
view.save_image(png, width, round(width * box.height() / box.width()))
