"""Generator of doc/layout_CELL.png: renders build/layout/CELL.gds with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(f"build/layout/{cell}.gds", True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# The image keeps the cell's aspect; 1200 pixels across stay well under 300 kB.
bounds = view.active_cellview().cell.dbbox()
width = 1200
height = max(200, min(1200, round(width * bounds.height() / bounds.width()) + 40))
view.save_image(f"doc/layout_{cell}.png", width, height)
