# Run as: klayout -zz -r flow/draw_cell.py -rd gds=build/gds/INV_X1.gds -rd png=build/doc/INV_X1.png
import os
import sys

import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("draw_cell.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"draw_cell.py: {gds}: no such GDS")

layer_map = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layer_map):
    sys.exit(f"draw_cell.py: {layer_map}: the kit's layer properties are missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_map)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 900, 1300)
print(f"draw_cell.py: wrote {png}")
