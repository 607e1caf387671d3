import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the image takes the layout's aspect, so the long bias row leaves no margin
box = view.cellview(0).layout().top_cell().dbbox()
width = 1600
height = max(200, int(width * box.height() / box.width()) + 40)
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
