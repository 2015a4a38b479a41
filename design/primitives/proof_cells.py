import sys
from pathlib import Path

import klayout.db as db

from pelac.devices import TAP_MIN_UM, Canvas, new_layout
from pelac.primitives.guard_ring import guard_ring
from pelac.primitives.pair import pair
from pelac.technology import rules, snap_down

RING_MARGIN_UM = 0.5


def pair_classc(layout):
    return pair(layout, w=5.0, l=0.13, fingers=16, dummies=2, name="pair_classc")


def pair_long(layout):
    return pair(layout, w=2.0, l=1.0, fingers=4, dummies=1, name="pair_long")


def pair_ring(layout):
    inner = pair(layout, w=5.0, l=0.13, fingers=16, dummies=2, name="pair_ring_pair")
    box = inner.dbbox().enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
    ring = guard_ring(layout, box, name="pair_ring_guard", net="VSS")
    top = layout.create_cell("pair_ring")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    # join the pair's ties to the ring in metal1 on both sides, into the ties past their pSD
    inner_box = inner.dbbox()
    reach = rules["pSD.c1"] + TAP_MIN_UM / 2
    middle = snap_down((inner_box.bottom + inner_box.top) / 2)
    canvas = Canvas(top)
    for left, right in ((box.left, inner_box.left + reach), (inner_box.right - reach, box.right)):
        canvas.rect("Metal1", left, middle - 0.5, right, middle + 0.5)
    return top


CELLS = {"pair_classc": pair_classc, "pair_long": pair_long, "pair_ring": pair_ring}


def build(name, folder):
    layout = new_layout()
    cell = CELLS[name](layout)
    cell.flatten(True)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: proof_cells.py OUTDIR")
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        print(build(name, folder))


if __name__ == "__main__":
    main(sys.argv[1:])
