"""Draws a GDS cell as a small PNG with the kit's layer colours (run with the Python that has klayout)."""

import os
import sys

from klayout import lay

WIDTH_PX = 800


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = arguments
    if not os.path.isfile(gds):
        print(f"plot_layout.py: no file {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, WIDTH_PX, min(height, 1600))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
