"""Picture of the drawn residue stage for the documents (writes doc/residue_stage_layout.png)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "residue_stage.gds")
PICTURE = os.path.join(ROOT, "doc", "residue_stage_layout.png")
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(GDS):
    sys.exit("residue_stage_png.py: build/gds/residue_stage.gds is missing; run make gds first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.load_layer_props(COLOURS)
view.max_hier()
view.zoom_fit()

# The picture is generated; edit this script, not the PNG.
box = view.active_cellview().cell.dbbox()
height = 1000
width = int(height * box.width() / box.height())
view.save_image_with_options(PICTURE, width, height, 0, 0, 0, db.DBox(box), True)
print(f"wrote {os.path.relpath(PICTURE, ROOT)}, {os.path.getsize(PICTURE) // 1024} kB")
