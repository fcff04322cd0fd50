"""Renders the PNG of a drawn cell for the datasheet from its built GDS.

Generates doc/CELL.png: $PYTHON_EXE layout/render.py build/layout/CELL.gds doc/CELL.png
"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds CELL.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"render: no layout at {gds}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("render: PDK_ROOT is not set")
    layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 640, 480)


if __name__ == "__main__":
    main()
