# Draws a GDS into a PNG for the docs (make layout-png, make flow-png). Usage: GDS PNG [WIDTH_PX]
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()

# the kit's layer colours where the PDK has them
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)

bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * bbox.height() / bbox.width())
view.resize(width, height)
view.zoom_box(bbox)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")
