"""Render a GDS layout to a PNG picture with KLayout."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: GDS layer, datatype, colour, dither pattern
LAYERS = [
    (64, 20, 0x8fbc8f, 1),   # nwell
    (65, 20, 0x2e8b57, 0),   # diff
    (65, 44, 0x2e8b57, 0),   # tap
    (66, 20, 0xd0312d, 0),   # poly
    (67, 20, 0x9370db, 5),   # li
    (68, 20, 0x1e90ff, 5),   # met1
    (69, 20, 0xff8c00, 9),   # met2
    (70, 20, 0x00ced1, 13),  # met3
    (89, 44, 0xeee8aa, 0),   # capm
    (71, 20, 0xda70d6, 1),   # met4, hollow over the capacitors
]

# Show the port labels, which Magic writes on each metal's datatype 5
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to show in um (default: the whole cell)")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.set_config("text-font", "1")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    cell = view.active_cellview().cell
    box = db.DBox(*args.window) if args.window else cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    print(f"writing {args.png} ({args.width} x {height} px) of {cell.name}, {box.width():.1f} x {box.height():.1f} um")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    sys.exit(main())
