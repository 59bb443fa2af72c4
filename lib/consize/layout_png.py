# ---------------------------------------------------------------------------
# layout_png.py    picture of a layout with the kit's layers
# ---------------------------------------------------------------------------

import argparse
import sys

try:
    import klayout.lay as lay
except ImportError as e:
    print("layout picture: %s cannot import klayout.lay: %s" % (sys.executable, e))
    sys.exit(1)

parser = argparse.ArgumentParser(description="picture of a layout with the kit's layers")
parser.add_argument("--gds", required=True)
parser.add_argument("--lyp", required=True)
parser.add_argument("--png", required=True)
parser.add_argument("--width", type=int, default=800)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
view.load_layer_props(args.lyp)
view.max_hier()
view.zoom_fit()

cell = view.active_cellview().cell
if cell is None:
    print("layout picture: %s has no top cell" % args.gds)
    sys.exit(1)
box = cell.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    print("layout picture: cell %s of %s is empty" % (cell.name, args.gds))
    sys.exit(1)

height = max(1, int(round(args.width * box.height() / box.width())))
view.save_image(args.png, args.width, height)
print("layout picture: %s, %d x %d px" % (cell.name, args.width, height))
