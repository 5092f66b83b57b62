import os

import pya

GDS = "build/layout/band_bank.gds"
PNG = "doc/layout_band_bank.png"
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# drawn layers only; the PCells' marker and heat layers would hide the devices
SHOWN = {1, 5, 6, 8, 10, 19, 29, 30, 31, 36, 49, 50, 66, 67, 126, 128, 133, 134}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source_layer in SHOWN and node.source_datatype in (0, 25)
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
view.save_image(PNG, 1200, 560)
