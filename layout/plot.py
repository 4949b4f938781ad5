# Core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
width = 900

# the kit's layer colours
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# show wells, diffusion, poly, metal and the port labels
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (70, 5)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"plot: wrote {png} ({width} x {height}, {os.path.getsize(png)} bytes)")
