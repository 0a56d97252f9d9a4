# ==============================================================================
# layout_plot.py: bare picture of the routed controller
# ==============================================================================
"""usage: $PYTHON_EXE -m rouleau.layout_plot LAYOUT.gds OUT.png

Runs under the interpreter that holds the klayout module, which has no
matplotlib; 'python3 -m rouleau.plots routed' adds axes and title afterwards.
The block's size in um goes to OUT.png.size for it.
"""
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800  # pixels

# routing layers of the kit's GDS, bottom up, and their colours
LAYERS = [
    ("M1", 19, 0x9e9e9e),
    ("M2", 20, 0x1f77b4),
    ("M3", 30, 0xd62728),
    ("M4", 40, 0x2ca02c),
    ("M5", 50, 0xff7f0e),
    ("M6", 60, 0x9467bd),
    ("M7", 70, 0x8c564b),
]


def draw(layout, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), False)
    view.clear_layers()
    for name, number, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if name == "M1" else 1
        properties.transparent = name != "M1"
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(out), WIDTH, height)
    Path(f"{out}.size").write_text(f"{box.width():.3f} {box.height():.3f}\n")
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__)
        return 2
    draw(argv[0], argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
