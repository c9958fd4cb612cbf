import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
box = view.active_cellview().cell.dbbox()
width = 900
height = max(300, min(1400, round(width * box.height() / box.width())))
view.save_image(png, width, height)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
