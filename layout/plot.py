"""PNG of a drawn block with the kit's layer colours: python layout/plot.py GDS PNG [width]."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image(png, width, height)
