# ----------------------------------------------------------------------------
# render_png.py   Generates the PNG view of the core layout
# ----------------------------------------------------------------------------
"""Generates a PNG of a GDS layout with KLayout's layout view."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer/datatype, colour
LAYERS = [
    ((64, 20), 0x2060ff),   # nwell
    ((65, 20), 0x20c020),   # diff
    ((66, 20), 0xd02020),   # poly
    ((67, 20), 0xa040c0),   # li1
    ((68, 20), 0x4090ff),   # met1
    ((69, 20), 0xe0a020),   # met2
    ((70, 20), 0x20c0c0),   # met3
    ((89, 44), 0xff60a0),   # capm
    ((71, 20), 0x909090),   # met4
]


def render(gds, png, width, height, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"render_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=1200)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height, args.cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
