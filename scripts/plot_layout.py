# PNG of a GDS with the kit's layer colours, run as klayout -zz -r with -rd gds=... -rd png=...
import os

import pya

technology = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(technology)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawing layers only, so the PCells' pin and text shapes do not cover the devices
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (28, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layers, properties)
    layers.next()

# image sized to the cell, 900 pixels across
box = view.active_cellview().cell.dbbox()
view.zoom_fit()
view.save_image(png, 900, int(900 * box.height() / box.width()))
