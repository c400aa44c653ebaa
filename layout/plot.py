# Layout plot

import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Plot a GDS file with the PDK's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--size", type=int, default=900, help="longer side in pixels")
args = parser.parse_args()

# Load the layout with the PDK's layer properties
view = lay.LayoutView()
view.load_layout(args.gds, True)
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# Size the image to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
scale = args.size / max(box.width(), box.height())
width, height = round(box.width() * scale), round(box.height() * scale)
Path(args.png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(args.png, width, height)
print(f"plot: wrote {args.png}, {width} by {height} pixels")
