#!/usr/bin/env python3
"""Renders the drawn replica column (build/layout/nutick_replica.gds) to a PNG for the datasheet.

    $PYTHON_EXE tools/plot_layout.py build/layout/nutick_replica.gds docs/replica_layout.png

Needs KLayout's Python module (the machine's $PYTHON_EXE has it). Shows the wells, diffusion,
poly, local interconnect and metals 1 to 3 of the top cell, whole, at 1000 pixels wide. A missing
GDS, a GDS without the top cell or a failed render ends it with a non-zero status.
"""

import sys
from pathlib import Path

# (GDS layer, datatype, colour, name) drawn bottom to top
LAYERS = [
    (64, 20, "#c8c8ff", "nwell"),
    (65, 20, "#40a040", "diff"),
    (65, 44, "#80c080", "tap"),
    (66, 20, "#d03030", "poly"),
    (67, 20, "#b070d0", "li1"),
    (68, 20, "#3060e0", "met1"),
    (69, 20, "#e0a020", "met2"),
    (70, 20, "#30c0c0", "met3"),
]
TOP = "nutick_replica"


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"plot_layout: no {gds}", file=sys.stderr)
        return 1
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(TOP):
        print(f"plot_layout: {gds} has no cell {TOP}", file=sys.stderr)
        return 1
    view.select_cell(layout.cell(TOP).cell_index(), index)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(TOP).dbbox()
    width = 1000
    height = max(1, int(width * box.height() / box.width()))
    # an old picture is removed first, so that a render that writes nothing can not pass on it
    png.unlink(missing_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        print(f"plot_layout: nothing written to {png}", file=sys.stderr)
        return 1
    print(f"plot_layout: {png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
