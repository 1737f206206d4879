"""Picture of the drawn dfe core for the documents: python3 layout/plot.py GDS PNG (KLayout's Python)."""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 900


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
