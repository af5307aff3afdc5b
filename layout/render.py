"""Draws a GDS into a small PNG for the documents."""
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 480, 1200)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    main(*sys.argv[1:])
