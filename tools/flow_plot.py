#------------------------------------------------------------------------------
# flow_plot.py  PNG of the routed control logic from its GDS
#------------------------------------------------------------------------------
# usage: $PYTHON_EXE tools/flow_plot.py 6_final.gds doc/plots/flow_layout.png
# Draws the top cell's wiring on metal1 to metal5 over the placed cells,
# which show as frames only, so the routing stays readable.
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 640

# sky130 GDS layer, datatype, colour
LAYERS = [
    ("met1", 68, 20, "#4060ff"),
    ("met2", 69, 20, "#e040e0"),
    ("met3", 70, 20, "#20b0b0"),
    ("met4", 71, 20, "#e0a000"),
    ("met5", 72, 20, "#a0a0a0"),
]


def main(argv):
    if len(argv) != 3:
        print("usage: flow_plot.py 6_final.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not gds.is_file():
        print(f"flow_plot.py: missing {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1 if name == "met5" else 5
        view.insert_layer(view.end_layers(), node)
    # child cells as frames: the routing is the top cell's
    view.min_hier_levels = 0
    view.max_hier_levels = 1
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("inst-color", "#d0d0d0")
    view.set_config("min-inst-label-size", "100000")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
