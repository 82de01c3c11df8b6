"""Picture of the drawn pfdcp for the datasheet: python3 layout/plot.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 600


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(*sys.argv[1:])
