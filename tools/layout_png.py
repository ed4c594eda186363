"""Write a PNG of the drawn core from its GDS with KLayout's Python module."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers, drawn bottom up: (layer, datatype, fill colour)
LAYERS = [
    ((64, 20), 0x8fd08f),   # nwell
    ((65, 20), 0xd8c070),   # diff
    ((65, 44), 0xb0a060),   # tap
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x6080ff),   # li1
    ((68, 20), 0x40b0e0),   # met1
    ((69, 20), 0xe070e0),   # met2
    ((70, 20), 0x40c080),   # met3
    ((71, 20), 0xa0a0a0),   # met4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="aucro_core")
    parser.add_argument("--size", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to draw in um, instead of the whole cell")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        print(f"layout_png: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 71) else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
