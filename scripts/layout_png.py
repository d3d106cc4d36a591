"""Draw a GDS as a PNG in the PDK's KLayout colours: layout_png.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

# wells, diffusion, poly, local interconnect, metal1 to metal4, MIM top plate and the vias
DRAWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (68, 44), (69, 44), (70, 44)}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

layout = view.cellview(0).layout()
for node in view.each_layer():
    index = node.layer_index()
    node.visible = index >= 0 and (layout.get_info(index).layer, layout.get_info(index).datatype) in DRAWN

# the image takes the cell's own aspect, since zoom_fit leaves the view's square window
box = view.active_cellview().cell.dbbox()
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
