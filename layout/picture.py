"""doc/canceller_layout.png: the drawn canceller, metals and devices, from build/layout/canceller.gds"""
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/canceller.gds"
PNG = "doc/canceller_layout.png"
# layer, colour: diffusion, poly, resistor body, metal 1 to 5, MIM, top metals
SHOWN = [((1, 0), 0x20a020), ((5, 0), 0xd02020), ((128, 0), 0x8040c0), ((8, 0), 0x2060ff),
         ((10, 0), 0xc0a000), ((30, 0), 0x00b0b0), ((50, 0), 0xb040b0), ((67, 0), 0x808080),
         ((36, 0), 0x400000), ((126, 0), 0xff8000), ((134, 0), 0x202020)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.max_hier()
for (layer, datatype), colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (134, 126, 67) else 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, 1500)
