"""doc/BLOCK_layout.png: each drawn block, metals and devices, from build/layout/BLOCK.gds"""
import os
import sys

import klayout.lay as lay

# block: picture's width and height in pixels, near the drawing's aspect
BLOCKS = {"canceller": (900, 1500), "lnta": (1200, 700), "mixer": (1200, 1000)}
# layer, colour: diffusion, poly, resistor body, metal 1 to 5, MIM, top metals
SHOWN = [((1, 0), 0x20a020), ((5, 0), 0xd02020), ((128, 0), 0x8040c0), ((8, 0), 0x2060ff),
         ((10, 0), 0xc0a000), ((30, 0), 0x00b0b0), ((50, 0), 0xb040b0), ((67, 0), 0x808080),
         ((36, 0), 0x400000), ((126, 0), 0xff8000), ((134, 0), 0x202020)]


def picture(block, size):
    gds, png = f"build/layout/{block}.gds", f"doc/{block}_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (134, 126, 67) else 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, *size)
    print(f"{png}: {size[0]} x {size[1]} px")


for name in sys.argv[1:] or BLOCKS:
    picture(name, BLOCKS[name])
