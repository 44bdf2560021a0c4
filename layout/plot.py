"""Render the channel's GDS to a PNG with the kit's KLayout layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, png, size=800):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
