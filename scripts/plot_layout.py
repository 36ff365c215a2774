import os
import sys

import klayout.lay as lay

# layers drawn over the whole cell, hidden so that the devices and wires show
HIDDEN = {(31, 0), (14, 0), (36, 0), (67, 0), (126, 0), (129, 0), (235, 4)}

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, size * 5 // 9, size)
