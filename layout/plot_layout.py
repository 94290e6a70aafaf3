import os
import sys
from pathlib import Path

import pya

GDS = Path(globals().get("gds", "build/gds/arm_bank_z1.gds"))
IMAGE = Path(globals().get("image", "doc/plots/arm_bank_z1_layout.png"))
WIDTH = 1200

properties = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
for needed in (GDS, properties):
    if not needed.is_file():
        sys.stderr.write(f"plot_layout: there is no file {needed}\n")
        sys.exit(1)

view = pya.LayoutView()
view.set_config("grid-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# Text and pin layers are left out, so that the metal shows at this scale.
for layer in view.each_layer():
    if layer.source_datatype in (2, 25) or layer.source_layer == 63:
        layer.visible = False

box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
IMAGE.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(IMAGE), WIDTH, height, 0, 0, 0, box, False)
print(f"plot_layout: wrote {IMAGE}, {WIDTH} x {height} pixels")
