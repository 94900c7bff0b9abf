"""Device centres of a drawn cell, measured on its GDS."""

import sys

import klayout.db as db

LAYERS = {
    "channel": [(66, 20), (65, 20)],
    "resistor": [(66, 13)],
    "npn": [(82, 20)],
    "pnp": [(82, 44)],
}


def region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def regions(layout, cell):
    found = {}
    poly = region(layout, cell, LAYERS["channel"][0])
    diffusion = region(layout, cell, LAYERS["channel"][1])
    found["channel"] = poly & diffusion
    for kind in ("resistor", "npn", "pnp"):
        found[kind] = region(layout, cell, LAYERS[kind][0])
    return found


# One device a line: NAME GROUP LLX LLY URX URY in um.
def read_boxes(path):
    boxes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 6:
                raise ValueError(f"{path} line {number}: expected NAME GROUP LLX LLY URX URY")
            try:
                corners = [float(value) for value in fields[2:]]
            except ValueError:
                raise ValueError(f"{path} line {number}: a corner is not a number")
            if corners[2] <= corners[0] or corners[3] <= corners[1]:
                raise ValueError(f"{path} line {number}: the box is empty")
            boxes.append((fields[0], fields[1], corners))
    if not boxes:
        raise ValueError(f"{path}: no box")
    return boxes


def measure(layout, cell, found, name, corners):
    unit = layout.dbu
    box = db.Box(*(round(value / unit) for value in corners))
    hits = {}
    for kind, shapes in found.items():
        # A region counts for the box whose inside holds its centre.
        inside = [polygon for polygon in shapes.each()
                  if box.contains(polygon.bbox().center())]
        if inside:
            hits[kind] = inside
    if not hits:
        raise ValueError(f"{name}: no device region inside its box")
    if len(hits) > 1:
        raise ValueError(f"{name}: regions of more than one kind ({', '.join(sorted(hits))}) inside its box")
    kind, inside = next(iter(hits.items()))
    if len(inside) > 1:
        raise ValueError(f"{name}: {len(inside)} separate {kind} regions inside its box")
    polygon = inside[0]
    centre = polygon.bbox().center()
    return kind, centre.x * unit, centre.y * unit, polygon.area() * unit * unit


# One line per device, DEVICE NAME GROUP X Y AREA, then one per group, GROUP
# NAME COUNT X Y, the mean of its devices' centres.
def main(arguments):
    if len(arguments) != 3:
        raise ValueError("usage: centroids.py GDS CELL BOXES")
    path, name, boxes_path = arguments
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    found = regions(layout, cell)
    groups = {}
    for device, group, corners in read_boxes(boxes_path):
        kind, x, y, area = measure(layout, cell, found, device, corners)
        print(f"DEVICE {device} {group} {x:.4f} {y:.4f} {area:.4f}")
        groups.setdefault(group, []).append((x, y))
    for group, centres in groups.items():
        x = sum(centre[0] for centre in centres) / len(centres)
        y = sum(centre[1] for centre in centres) / len(centres)
        print(f"GROUP {group} {len(centres)} {x:.4f} {y:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, RuntimeError) as error:
        print(f"centroids: {error}", file=sys.stderr)
        sys.exit(1)
