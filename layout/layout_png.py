"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1], sys.argv[2], sys.argv[3]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1600
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech")

print(f"drawing {cell} from {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(os.path.join(kit, "sky130A.lyp"))
view.max_hier()
layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.zoom_fit()

# Hide implants and markers, which would cover the devices
shown = {64, 65, 66, 67, 68, 69, 70, 71, 75, 89, 92, 94}
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown

box = layout.cell(cell).dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} pixels, block {box.width():.1f} x {box.height():.1f} um")
