# Run as: klayout -zz -r flow/draw_cell.py -rd gds=build/gds/INV_X1.gds -rd png=build/doc/INV_X1.png [-rd template=FILE]
import os
import sys

import klayout.lay as lay


# klayout -zz ends a macro's sys.exit with status 0 and no message, so raise instead
class DrawingError(RuntimeError):
    pass


gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise DrawingError("draw_cell.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise DrawingError(f"draw_cell.py: {gds}: no such GDS")

# kit folder and layer properties as the template names them
template_path = globals().get("template", "template/slice.toml")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from readback import InputError, load_template

try:
    kit = load_template(template_path)["kit"]
except InputError as error:
    raise DrawingError(f"draw_cell.py: {error}") from None
if not os.environ.get("PDK_ROOT"):
    raise DrawingError("draw_cell.py: PDK_ROOT is not set")
layer_map = os.path.join(os.environ["PDK_ROOT"], kit["name"], kit["layer_map"])
if not os.path.isfile(layer_map):
    raise DrawingError(f"draw_cell.py: {layer_map}: the kit's layer properties are missing")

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
