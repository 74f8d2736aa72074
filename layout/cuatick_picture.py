#!/usr/bin/env python3
"""Renders the drawn timing core to the PNG in doc/, which is generated and not edited by hand.

usage: $PYTHON_EXE layout/cuatick_picture.py GDS PNG
"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers that only mark devices for the kit's tools
HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0), (8, 2), (5, 2), (31, 2)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 340)


if __name__ == "__main__":
    main()
