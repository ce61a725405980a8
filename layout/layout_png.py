"""Draws a GDS file as a PNG picture with the kit's layer colours (the datasheet's layout plots)."""

import os
import sys

import klayout.lay as lay

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
source, target = sys.argv[1:3]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(kit)
view.max_hier()

# Hide the implant and marker layers that Magic generates, to keep the drawing readable
shown = {1, 5, 6, 8, 10, 19, 29, 30, 31}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer in shown and props.source_datatype in (0, 25)
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(target, 1000, 720)
