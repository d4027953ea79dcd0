"""Layout picture: one cell of a GDS file drawn to a PNG."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers, bottom to top, with fill colours
LAYERS = [
    ("64/20", "nwell", 0x9EC2E8),
    ("65/20", "diff", 0x3CB371),
    ("65/44", "tap", 0x6B8E23),
    ("66/20", "poly", 0xD0312D),
    ("66/44", "licon", 0x303030),
    ("67/20", "li", 0xC7A2E8),
    ("67/44", "mcon", 0x303030),
    ("68/20", "met1", 0x4F7FD9),
    ("68/44", "via1", 0x303030),
    ("69/20", "met2", 0xD9A441),
    ("69/44", "via2", 0x303030),
    ("70/20", "met3", 0x44B3B3),
    ("89/44", "capm", 0xE05AA8),
    ("70/44", "via3", 0x303030),
    ("71/20", "met4", 0x8A6FD1),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="longer side of the picture (pixels)")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="draw only this part of the cell (um)")
    args = parser.parse_args()

    # load the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"png.py: no cell {args.cell} in {args.gds}")
    view.cellview(index).cell = cell
    view.max_hier()

    # colour the layers
    view.clear_layers()
    for source, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{source}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if source.endswith("/44") else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for source in ("68/5", "69/5", "70/5", "71/5"):
        props = lay.LayerPropertiesNode()
        props.source = f"{source}@{index + 1}"
        props.frame_color = 0x606060
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)

    # write the picture
    box = db.DBox(*args.window) if args.window else cell.dbbox()
    scale = args.size / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(args.png, width, height)
    print(f"png.py: {args.cell} {box.width():.2f} x {box.height():.2f} um -> {args.png}")


if __name__ == "__main__":
    main()
