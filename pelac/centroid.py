import re
import sys
from pathlib import Path

import klayout.db as db

from pelac.technology import GRID_UM, layer

# a weight's plates are joined from its metal3 pin down to metal5
STACK = ["Metal3", "Via3", "Metal4", "Via4", "Metal5"]
WEIGHT_PIN = re.compile(r"^T\d+$")


class CentroidError(Exception):
    pass


def read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path} does not read as a layout: {error}") from None
    if not layout.has_cell(cell_name):
        raise CentroidError(f"{path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def weight_units(path, cell_name):
    layout, cell = read(path, cell_name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.dbu = layout.dbu
    layers = {}
    for name in STACK:
        layers[name] = extractor.make_layer(layout.layer(*layer(name)), name)
    labels = extractor.make_text_layer(layout.layer(*layer("Metal3.text")), "labels")
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name in STACK:
        extractor.connect(layers[name])
    extractor.connect(layers["Metal3"], labels)
    extractor.extract_netlist()

    mims = db.Region(cell.begin_shapes_rec(layout.layer(*layer("MIM")))).merged()
    if mims.is_empty():
        raise CentroidError(f"{cell_name} holds no MIM")
    circuit = extractor.netlist().circuit_by_name(cell_name)
    units = {}
    for net in circuit.each_net():
        names = {text.string for text in extractor.shapes_of_net(net, labels, True).each() if WEIGHT_PIN.match(text.string)}
        if not names:
            continue
        if len(names) > 1:
            raise CentroidError(f"{cell_name} joins the weights {sorted(names)} in one net")
        name = names.pop()
        if name in units:
            raise CentroidError(f"{cell_name} has {name} on two nets that its wiring does not join")
        plates = extractor.shapes_of_net(net, layers["Metal5"], True)
        units[name] = [polygon.bbox() for polygon in mims.each() if not (db.Region(polygon) & plates).is_empty()]
    if not units:
        raise CentroidError(f"{cell_name} has no weight pin labelled on Metal3")
    for name, boxes in units.items():
        if not boxes:
            raise CentroidError(f"{name} of {cell_name} reaches no MIM")
    return units, mims.bbox(), layout.dbu


def middle(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def centroid(boxes, dbu):
    area = sum(box.area() for box in boxes)
    x = sum(middle(box)[0] * box.area() for box in boxes) / area
    y = sum(middle(box)[1] * box.area() for box in boxes) / area
    return x * dbu, y * dbu


def offsets(path, cell_name):
    units, extent, dbu = weight_units(path, cell_name)
    centre = middle(extent)[0] * dbu, middle(extent)[1] * dbu
    result = {}
    for name, boxes in units.items():
        x, y = centroid(boxes, dbu)
        result[name] = ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) ** 0.5
    return result


def worst(distances):
    if not distances:
        raise CentroidError("no weight to judge")
    return max(distances.items(), key=lambda item: (item[1], item[0]))


def check(path, cell_name, tolerance=GRID_UM):
    name, distance = worst(offsets(path, cell_name))
    if distance > tolerance + 1e-9:
        raise CentroidError(f"{name} of {cell_name} has its centroid {distance:.4f} um from the array's centre, over {tolerance} um")
    return name, distance


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python -m pelac.centroid LAYOUT CELL")
    try:
        name, distance = check(*argv)
    except CentroidError as error:
        sys.exit(f"{argv[1]}: {error}")
    print(f"{argv[1]}: every weight centred, worst {name} at {distance:.4f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
