import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
WIDTH = 700

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# FRAME
# The cell's box with a small margin, at the cell's own aspect ratio.
bbox = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(WIDTH * bbox.height() / bbox.width())
view.resize(WIDTH, height)
view.zoom_box(db.DBox(bbox))
view.save_image(png, WIDTH, height)
