# Render rx_core to PNG
#
# Run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render_png.py
# from the project's root, after layout/rx_core.py. Writes doc/rx_core_layout.png.

import os
import pya

GDS_IN = os.path.join("build", "gds", "rx_core.gds")
PNG_OUT = os.path.join("doc", "rx_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers shown: wells, active, poly, resistors, metals and the MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = pya.LayoutView()
view.load_layout(GDS_IN, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
print("render: hiding layers other than the drawn ones")
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(iterator, properties)
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG_OUT, 900, 800)
print("render: wrote %s (%d bytes)" % (PNG_OUT, os.path.getsize(PNG_OUT)))
