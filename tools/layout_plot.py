#------------------------------------------------------------------------------
# layout_plot.py  PNG of a drawn cell from its GDS
#------------------------------------------------------------------------------
# usage: $PYTHON_EXE tools/layout_plot.py build/layout/vco.gds doc/plots/vco_layout.png
# Draws with the kit's KLayout layer colours, all levels of hierarchy.
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1200, 800


def main(argv):
    if len(argv) != 3:
        print("usage: layout_plot.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not gds.is_file():
        print(f"layout_plot.py: missing {gds}", file=sys.stderr)
        return 1
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
