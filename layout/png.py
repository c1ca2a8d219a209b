"""Draws a GDS cell to a PNG with the kit's layer colours (run by klayout -zz)."""
import os

import klayout.db as db
import klayout.lay as lay

gds = os.environ["LAYOUT_GDS"]
png = os.environ["LAYOUT_PNG"]
width = int(os.environ.get("LAYOUT_WIDTH", "1200"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
