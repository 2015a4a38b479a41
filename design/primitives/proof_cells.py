import sys
from pathlib import Path

import klayout.db as db

from decoder import decoder
from pelac import sizing
from pelac.devices import Canvas, new_layout
from pelac.primitives.capacitor_array import capacitor_array
from pelac.primitives.guard_ring import guard_ring
from pelac.primitives.pair import pair
from pelac.primitives.spiral import spiral
from pelac.technology import snap_down
from switched_array import switched_array

RING_MARGIN_UM = 0.5
STRAP_UM = 1.0
SPIRAL_RING_MARGIN_UM = 5.0


def pair_classc(layout):
    return pair(layout, w=80.0, l=0.13, ng=16, dummies=2, name="pair_classc").cell


def pair_long(layout):
    return pair(layout, w=8.0, l=1.0, ng=4, dummies=1, name="pair_long").cell


def pair_ring(layout):
    inner, inner_ports = pair(layout, w=80.0, l=0.13, ng=16, dummies=2, name="pair_ring_pair")
    box = inner.dbbox().enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
    ring, ring_ports = guard_ring(layout, round(box.width(), 6), round(box.height(), 6), net="VSS", name="pair_ring_guard")
    top = layout.create_cell("pair_ring")
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(box.left, box.bottom)))

    # the pair's tie ring to the guard ring, across the gap above
    tie = inner_ports["VSS"].box
    guard = ring_ports["VSS"].box.moved(box.left, box.bottom)
    middle = snap_down(tie.center().x)
    Canvas(top).rect("Metal1", middle - STRAP_UM / 2, tie.bottom, middle + STRAP_UM / 2, guard.top)
    return top


def cap_array3(layout):
    return capacitor_array(layout, [1, 2, 4], 4.0, name="cap_array3").cell


def cap_array6(layout):
    return capacitor_array(layout, [1, 2, 4, 8, 16, 32], sizing.tank_unit_side(sizing.size_tank(array_off=sizing.ARRAY_OFF_F)), name="cap_array6").cell


def spiral_ring(layout):
    inner, _ = spiral(layout, **sizing.SPIRAL, name="spiral_ring_spiral")
    box = inner.dbbox().enlarged(SPIRAL_RING_MARGIN_UM, SPIRAL_RING_MARGIN_UM)
    ring, _ = guard_ring(layout, round(box.width(), 6), round(box.height(), 6), net="VSS", name="spiral_ring_guard")
    top = layout.create_cell("spiral_ring")
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(box.left, box.bottom)))
    return top


CELLS = {
    "pair_classc": pair_classc,
    "pair_long": pair_long,
    "pair_ring": pair_ring,
    "cap_array3": cap_array3,
    "cap_array6": cap_array6,
    "decoder": decoder,
    "switched_array": switched_array,
    "spiral_ring": spiral_ring,
}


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
