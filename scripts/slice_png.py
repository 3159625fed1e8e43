import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Turn the slice a quarter, so that the array edge is on the left and the picture reads as a strip
layout = db.Layout()
layout.read(source)
slice_cell = layout.top_cell()
strip = layout.create_cell("colslice_strip")
strip.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
turned = os.path.join(os.path.dirname(os.path.abspath(source)), "colslice_strip.gds")
layout.write(turned)

bounds = strip.dbbox()
width = 1800
height = int(width * bounds.height() / bounds.width()) + 8

view = lay.LayoutView()
view.resize(width, height)
view.load_layout(turned)
os.remove(turned)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_box(bounds.enlarged(0.1, 0.1))
view.save_image(target, width, height)
