#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  picture of the drawn output core
# ---------------------------------------------------------------------------
"""usage: plot.py LAYOUT.gds OUTPUT.png"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 900

# fill pattern and outline only for the layers a reader looks for
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (33, 0)}


def main(arguments):
    if len(arguments) != 2:
        sys.exit(__doc__)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments[0], True)
    view.load_layer_props(PROPERTIES)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(arguments[1], WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1:])
