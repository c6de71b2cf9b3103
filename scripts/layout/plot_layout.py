import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
# (GDS layer, datatype): fill colour, KLayout stipple (0 solid), drawn from the bottom up
LAYERS = [
    ((64, 20), 0xc8c8c8, 0, "nwell"),
    ((65, 20), 0x2e9b3a, 0, "diff"),
    ((65, 44), 0x8fd18f, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9a5cc6, 0, "li"),
    ((68, 20), 0x3b6fd8, 0, "met1"),
    ((69, 20), 0xe08a1e, 0, "met2"),
    ((70, 20), 0x1fb5b5, 2, "met3"),
    ((89, 44), 0xf2d21b, 3, "capm"),
    ((71, 20), 0xb0487a, 5, "met4"),
    ((72, 20), 0x404040, 4, "met5"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL, which reads build/gds/CELL.gds and writes doc/img/CELL_layout.png")
    cell = sys.argv[1]
    main(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "doc" / "img" / f"{cell}_layout.png")
