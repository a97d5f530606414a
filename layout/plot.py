"""Draw a GDS to a PNG with the kit's layer colours. Run with $PYTHON_EXE, which has the klayout module."""
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=700, help="image width in pixels")
parser.add_argument("--text-um", type=float, default=0.5, help="height of the port labels")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Magic writes its labels with no size, so they all get this one
view.set_config("default-text-size", str(args.text_um))
view.set_config("text-font", "1")
view.zoom_fit()

# keep the cell's aspect, with a little room for the scale bar
box = view.active_cellview().cell.dbbox()
height = round(args.width * box.height() / box.width() * 1.05)
view.save_image(args.png, args.width, height)
