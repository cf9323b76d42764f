"""Draw a small PNG of a GDS layout, with the metal, MIM and device layers in fixed colours."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer and datatype, fill colour, and stipple (0 solid, 1 hollow, 5 dotted)
STYLE = [
    ((64, 20), 0x9fc5e8, 1, "nwell"),
    ((65, 20), 0x38761d, 0, "diffusion"),
    ((65, 44), 0x6aa84f, 0, "tap"),
    ((66, 20), 0xcc0000, 0, "poly"),
    ((67, 20), 0x8e7cc3, 0, "li"),
    ((68, 20), 0x3d85c6, 5, "metal 1"),
    ((69, 20), 0xe69138, 5, "metal 2"),
    ((70, 20), 0xf1c232, 5, "metal 3"),
    ((89, 44), 0x741b47, 1, "MIM"),
    ((71, 20), 0x45818e, 5, "metal 4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ring")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"plot_layout: {args.gds} could not be read: {error}")
    cell = layout.cell(args.cell)
    if cell is None or cell.bbox().empty():
        sys.exit(f"plot_layout: {args.gds} has no drawn cell {args.cell}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, stipple, name in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
