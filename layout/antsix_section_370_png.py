"""Renders a GDS to a PNG in the kit's layer colours: GDS, PNG, longer side in pixels."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
scale = size / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
