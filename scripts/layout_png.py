import os
import sys

import klayout.db as db
import klayout.lay as lay

# Arguments: layout, picture, width in pixels, and optionally the window x1 y1 x2 y2 in um
source, target = sys.argv[1:3]
width = int(sys.argv[3])
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

if len(sys.argv) > 4:
    window = db.DBox(*[float(value) for value in sys.argv[4:8]])
else:
    window = view.active_cellview().cell.dbbox().enlarged(0.1, 0.1)
height = int(width * window.height() / window.width())
view.resize(width, height)
view.zoom_box(window)
view.save_image(target, width, height)
