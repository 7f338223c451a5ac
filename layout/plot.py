# Generates doc/CELL_layout.png from build/gds/CELL.gds with the kit's layer colours (make layout-png).
import os
import sys

from klayout import db, lay

WIDTH = 1000

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
