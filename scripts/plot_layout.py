# ------------------------------------------------------------------------------
# plot_layout.py    PNG of a drawn GDS, a few layers in flat colours
# ------------------------------------------------------------------------------

import os
import sys

import pya

WIDTH  = 1600
HEIGHT = 640

# GDS layer, fill colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
SHOWN = [
    ("31/0",  0xd8d0a8, 1),    # NWell
    ("1/0",   0x3ca03c, 0),    # Activ
    ("5/0",   0xd03030, 0),    # GatPoly
    ("128/0", 0x904020, 0),    # PolyRes
    ("8/0",   0x3050d0, 5),    # Metal1
    ("10/0",  0xc06000, 5),    # Metal2
    ("30/0",  0x00a0a0, 5),    # Metal3
    ("50/0",  0xa000a0, 5),    # Metal4
    ("67/0",  0x808080, 5),    # Metal5
    ("36/0",  0xe0b000, 0),    # MIM
    ("126/0", 0x606060, 1),    # TopMetal1
]


def main(gds, out):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no GDS at {gds}")
    view = pya.LayoutView()
    view.load_layout(gds)
    view.clear_layers()
    for source, colour, pattern in SHOWN:
        node = pya.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(out, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
