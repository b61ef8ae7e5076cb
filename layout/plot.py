"""Render a GDS (build/layout/dac.gds unless named) to a PNG (doc/dac_layout.png unless named).

Runs under KLayout's Python ($PYTHON_EXE): plot.py [GDS PNG].
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layer, datatype, fill colour; vias and implants are left out to keep the picture readable
SHOWN = [
    (64, 20, 0x9fc5e8, "nwell"),
    (65, 20, 0x38a838, "diff"),
    (66, 20, 0xd03030, "poly"),
    (68, 20, 0x3060e0, "met1"),
    (69, 20, 0xe070e0, "met2"),
    (70, 20, 0x30c0c0, "met3"),
    (89, 44, 0xf0a030, "capm"),
    (71, 20, 0x808080, "met4"),
]


def main(gds=ROOT / "build" / "layout" / "dac.gds", png=ROOT / "doc" / "dac_layout.png"):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, name in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier_levels = 20
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    width = 1800
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    print(f"plot: {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main(*(Path(argument).resolve() for argument in sys.argv[1:3])))
