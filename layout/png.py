"""Small PNG views of the drawn cells, for the documentation.

Usage: python3 layout/png.py build/gds/CELL.gds doc/layout_CELL.png
"""
import os
import sys

import klayout.lay as lay

WIDTH = 800
HEIGHT = 500

# GDS layer/datatype of the kit: name and colour
COLOURS = {
    (64, 20): 0x6f6f6f,   # nwell
    (65, 20): 0x2e8b57,   # diffusion
    (65, 44): 0x2e8b57,   # tap
    (66, 20): 0xd03030,   # poly
    (66, 44): 0xffffff,   # licon
    (67, 20): 0x9966cc,   # local interconnect
    (67, 44): 0xffffff,   # mcon
    (68, 20): 0x3b6fd0,   # metal1
    (68, 44): 0xffffff,   # via1
    (69, 20): 0xd09a20,   # metal2
    (69, 44): 0xffffff,   # via2
    (70, 20): 0x30b0b0,   # metal3
    (125, 20): 0x404040,  # native marker
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # Colour the kit's drawing layers, hide the rest
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        if key in COLOURS:
            node.fill_color = COLOURS[key]
            node.frame_color = COLOURS[key]
            node.dither_pattern = 2 if key[1] == 20 else 0
            node.visible = True
        else:
            node.visible = False
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"png: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
