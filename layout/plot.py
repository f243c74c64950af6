import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 1000


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    layout, image = arguments
    if not os.path.isfile(layout):
        sys.exit(f"plot.py: {layout} not found")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1:])
