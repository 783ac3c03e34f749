"""Renders a layout to a PNG with the kit's layer colours.

    python3 layout/plot.py [GDS] [PNG]
"""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/raise_core.gds"
PNG = "doc/raise_core_layout.png"
PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawing layers only: pins, texts and the device markers would hide the wiring
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (44, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0)}


def main(arguments):
    gds = arguments[0] if arguments else GDS
    png = arguments[1] if len(arguments) > 1 else PNG
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1000)
    print(f"plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
