import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not properties.exists():
    sys.exit(f"plot.py: no layer properties at {properties}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(str(properties))
view.max_hier()
box = view.cellview(0).cell.dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, height)
print(f"plot.py: wrote {png} ({width} x {height}) from {gds}")
