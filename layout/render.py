# FAGLO core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(properties)

# Turn the tall core on its side so the picture is wide
cellview = view.cellview(index)
layout = cellview.layout()
core = layout.cell("faglo_core")
turned = layout.create_cell("faglo_core_turned")
turned.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R90, db.Vector(0, 0))))
cellview.cell = turned
view.max_hier()

# Save a picture 800 px wide
bbox = turned.dbbox()
width = 800
height = max(1, round(width * bbox.height() / bbox.width()))
view.zoom_box(bbox)
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height} px)")
