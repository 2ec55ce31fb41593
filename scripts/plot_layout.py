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
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "2")

# drawing layers only, so the PCells' pin and text shapes do not cover the devices
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (28, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layers, properties)
    layers.next()

# The top cell's port labels are copied to a layer of their own, each turned to read outward
# from the edge it sits on, so the leaves' labels stay hidden.
cellview = view.active_cellview()
layout = cellview.layout()
top = cellview.cell
box = top.dbbox()
label_layer = layout.layer(pya.LayerInfo(255, 0, "ports"))
for number in (8, 10, 30, 50):
    index = layout.find_layer(number, 25)
    if index is None:
        continue
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        text = shape.dtext
        x, y = text.x, text.y
        if abs(y - box.bottom) < 1e-3:
            label = pya.DText(text.string, pya.DTrans(1, False, x, y - 0.5))
            label.halign = pya.HAlign.HAlignRight
        elif abs(x - box.left) < 1e-3:
            label = pya.DText(text.string, pya.DTrans(x - 0.5, y))
            label.halign = pya.HAlign.HAlignRight
        else:
            label = pya.DText(text.string, pya.DTrans(x + 0.5, y))
        label.valign = pya.VAlign.VAlignCenter
        label.size = 0.7
        top.shapes(label_layer).insert(label)
ports = pya.LayerPropertiesNode()
ports.source = "255/0@1"
ports.frame_color = 0x000000
ports.fill_color = 0x000000
view.insert_layer(view.end_layers(), ports)

# image sized to the cell and its labels, 1200 pixels across
frame = pya.DBox(box.left - 6, box.bottom - 6, box.right + 6, box.top + 1)
view.zoom_box(frame)
view.save_image(png, 1200, int(1200 * frame.height() / frame.width()))
