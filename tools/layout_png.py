#!/usr/bin/env python3
"""PNG of a drawn GDS, with the kit's layer colours, for the datasheet."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = Path(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    if not Path(png).is_file():
        print(f"layout_png.py: no {png} written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
