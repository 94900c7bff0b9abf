"""A drawn cell as a PNG, for reading the floorplan."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layer, colour and whether it is filled, drawn in this order.
STYLE = [
    ((64, 20), 0x80c080, False),   # nwell
    ((64, 18), 0x8080ff, False),   # deep nwell
    ((65, 20), 0x00a000, True),    # diffusion
    ((65, 44), 0x606000, True),    # tap
    ((66, 20), 0xd00000, True),    # poly
    ((66, 13), 0xff8000, True),    # poly resistor body
    ((67, 20), 0xa000a0, False),   # local interconnect
    ((68, 20), 0x0060ff, False),   # metal1
    ((69, 20), 0xff00ff, False),   # metal2
    ((70, 20), 0x00c0c0, False),   # metal3
    ((71, 20), 0x804000, False),   # metal4
]


def main(arguments):
    if len(arguments) != 4:
        raise ValueError("usage: picture.py GDS CELL PNG WIDTH")
    path, name, png, width = arguments
    width = int(width)
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(path, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, filled in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if filled else 1
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(cell.cell_index(), 0)
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        sys.exit(1)
