# Unit array picture

import os

import pya

# Read the paths from the caller
layout_path = os.environ.get("ARRAY_GDS", "build/layout/cdac_array.gds")
image_path = os.environ.get("ARRAY_PNG", "doc/cdac_array.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(layout_path)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show only the array's metal, MIM and vias
shown = {(36, 0), (67, 0), (50, 0), (30, 0), (126, 0), (125, 0), (129, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(image_path, 900, 640)
print(f"array_png: wrote {image_path}")
