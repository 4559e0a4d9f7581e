"""Draw a GDS file to a PNG with the kit's layer colours."""
import sys

import klayout.lay

WIDTH = 500
HEIGHT = 2000


def main():
    gds, lyp, png = sys.argv[1:4]
    view = klayout.lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
