import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description="PNG of a block's GDS in the kit's layer colours")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1000, help="pixels")
args = parser.parse_args()

if "PDK_ROOT" not in os.environ:
    raise SystemExit("PDK_ROOT is not set, so the kit's layer colours can't be found")
colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not colours.exists():
    raise SystemExit(f"no layer properties at {colours}")

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(str(colours))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box.enlarged(2, 2), False)
print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
