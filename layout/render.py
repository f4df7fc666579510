"""Render the drawn core to a PNG."""
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's layer colours, if the kit has them
view = lay.LayoutView()
view.load_layout(source, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()

# hide markers and fill that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (63, 189, 111, 52, 128):
        layer.visible = False

# save a small picture with the cell's aspect ratio
box = view.cellview(0).cell.dbbox()
width = 480
view.save_image(target, width, int(width * box.height() / box.width()))
print(f"render: wrote {target}, {os.path.getsize(target)} bytes")
