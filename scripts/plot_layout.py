"""Layout picture of the datasheet: $PYTHON_EXE scripts/plot_layout.py LAYOUT.gds OUTPUT.png

Draws the top cell with the kit's layer colours, about 800 pixels wide.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    source, target = argv[1], argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(source):
        raise SystemExit(f"no layout {source}")
    if not os.path.isfile(properties):
        raise SystemExit(f"no layer properties {properties}")

    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{source} has {len(tops)} top cells, one expected")
    box = tops[0].dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, WIDTH, height)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        raise SystemExit(f"no picture written to {target}")


if __name__ == "__main__":
    main(sys.argv)
