import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from kit import assert_ports_are_pins, kit_drc, labels, region
from pelac.devices import Canvas, cap_cmim, new_layout, nmos, via_stack
from pelac.primitives.guard_ring import guard_ring
from pelac.primitives.pair import PAIR_MIN_FINGER_W_UM, PINS, diffusion_nets, pair, roles
from pelac.technology import RuleError, layer

ROOT = Path(__file__).resolve().parents[1]


# pair limits

def test_pair_at_minimum():
    layout = new_layout()
    cell, _ = pair(layout, 4 * PAIR_MIN_FINGER_W_UM, 0.13, 4, dummies=1)
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    assert gates.count() == 2 * 4 + 2


def test_pair_minimum_finger_is_on_grid():
    assert PAIR_MIN_FINGER_W_UM == pytest.approx(1.15)


@pytest.mark.parametrize("w, l, ng", [(100 * 10.0, 0.13, 100), (8.0, 10.0, 4)])
def test_pair_at_kit_maximum(w, l, ng):
    layout = new_layout()
    cell, _ = pair(layout, w, l, ng, dummies=1)
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    assert gates.count() == 2 * ng + 2
    assert {polygon.bbox().width() for polygon in gates.each()} == {round(l * 1000)}
    assert {polygon.bbox().height() for polygon in gates.each()} == {round(w / ng * 1000)}


@pytest.mark.parametrize(
    "w, l, ng, dummies, rule",
    [
        (4 * PAIR_MIN_FINGER_W_UM - 0.02, 0.13, 4, 1, "^w / ng = 1.145 .*M2.a, M2.b and V1.c1"),
        (8.0, 0.125, 4, 1, "Gat.a1"),
        (40.02, 0.13, 4, 1, "^w / ng = 10.005 .*nmos_maxW"),
        (8.0, 10.005, 4, 1, "^l = .*nmos_maxL"),
        (104 * 2.0, 0.13, 104, 1, "^ng = 104 .*nmos_maxNG"),
        (8.0, 0.13, 4, 0, "dummies = 0"),
        (12.0, 0.13, 6, 1, "ng = 6 is no multiple of 4"),
        (4.0, 0.13, 2, 1, "ng = 2 is no multiple of 4"),
        (8.003, 0.13, 4, 1, "^w = .*Offgrid"),
        (8.01, 0.13, 4, 1, "^w = 8.01 um over ng = 4 .*Offgrid"),
        (8.0, 0.133, 4, 1, "^l = .*Offgrid"),
    ],
)
def test_pair_refuses(w, l, ng, dummies, rule):
    with pytest.raises(RuleError, match=rule):
        pair(new_layout(), w, l, ng, dummies=dummies)


def test_pair_refusal_is_a_value_error():
    with pytest.raises(ValueError):
        pair(new_layout(), 0.4, 0.13, 4)


# interface

@pytest.mark.parametrize("w, l, ng, dummies", [(80.0, 0.13, 16, 2), (8.0, 1.0, 4, 1), (4.6, 0.13, 4, 1)])
def test_pair_ports_are_its_pins(w, l, ng, dummies):
    layout = new_layout()
    drawn = pair(layout, w, l, ng, dummies=dummies)
    assert set(drawn.ports) == set(PINS)
    assert {port.layer for name, port in drawn.ports.items()} == {"Metal1", "Metal2"}
    assert_ports_are_pins(drawn)


@pytest.mark.parametrize("inner, width, net", [((3.0, 2.0), 0.30, "VSS"), ((0.37, 0.87), 0.5, "VSUB")])
def test_guard_ring_ports_are_its_pins(inner, width, net):
    layout = new_layout()
    drawn = guard_ring(layout, *inner, width=width, net=net)
    assert list(drawn.ports) == [net]
    assert_ports_are_pins(drawn)


def test_same_sizes_give_one_cell():
    layout = new_layout()
    first = pair(layout, 8.0, 0.13, 4, dummies=1)
    again = pair(layout, 8.0, 0.13, 4, dummies=1)
    other = pair(layout, 8.0, 0.13, 4, dummies=2)
    assert again.cell.cell_index() == first.cell.cell_index()
    assert again.ports == first.ports
    assert other.cell.cell_index() != first.cell.cell_index()
    ring = guard_ring(layout, 3.0, 2.0)
    assert guard_ring(layout, 3.0, 2.0).cell.cell_index() == ring.cell.cell_index()
    assert guard_ring(layout, 2.0, 3.0).cell.cell_index() != ring.cell.cell_index()
    names = sorted(cell.name for cell in layout.each_cell())
    assert names == ["guard_ring_2000x3000_w300_VSS", "guard_ring_3000x2000_w300_VSS",
                     "pair_w8000_l130_ng4_d1", "pair_w8000_l130_ng4_d2"]


def test_a_named_cell_is_found_again():
    layout = new_layout()
    first = pair(layout, 8.0, 0.13, 4, dummies=1, name="input_pair")
    assert pair(layout, 8.0, 0.13, 4, dummies=1, name="input_pair").cell.cell_index() == first.cell.cell_index()
    with pytest.raises(RuleError, match="^name = pair_w8000_l130_ng4_d1 .* input_pair"):
        pair(layout, 8.0, 0.13, 4, dummies=1)
    with pytest.raises(RuleError, match="^name = input_pair is already a cell of other sizes"):
        pair(layout, 16.0, 0.13, 8, dummies=1, name="input_pair")
    with pytest.raises(RuleError, match="^name = input_pair is already a cell of other sizes"):
        guard_ring(layout, 3.0, 2.0, name="input_pair")
    assert layout.cells() == 1


# pair structure

def test_pattern_is_common_centroid():
    for fingers in (4, 8, 16):
        order = roles(fingers, 2)
        places = {side: [k for k, role in enumerate(order) if role == side] for side in "AB"}
        assert len(places["A"]) == len(places["B"]) == fingers
        assert sum(places["A"]) == sum(places["B"])
        assert order[:2] == order[-2:] == ["dummy", "dummy"]


def test_drains_alternate_with_sources():
    nets = diffusion_nets(4, 1)
    assert nets == ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]


def test_pair_labels_every_port_on_metal():
    layout = new_layout()
    cell, _ = pair(layout, 8.0, 0.13, 4, dummies=1)
    found = labels(cell, "Metal1") | labels(cell, "Metal2")
    assert set(found) == set(PINS)
    assert all(purposes == {"text", "pin"} for purposes in found.values())


def test_pair_drains_see_the_same_wiring():
    layout = new_layout()
    cell, _ = pair(layout, 80.0, 0.13, 16)
    rails = {}
    for shape in cell.shapes(cell.layout().layer(*layer("Metal2.pin"))).each():
        if shape.is_box():
            rails[shape.box.center().y] = shape.box
    vias = region(cell, "Via1")
    ordered = [rails[y] for y in sorted(rails)]
    bottom, source, top = ordered
    assert bottom.width() == top.width() and bottom.height() == top.height()
    assert source.center().y * 2 == pytest.approx(bottom.center().y + top.center().y, abs=5)
    assert vias.interacting(db.Region(bottom)).count() == vias.interacting(db.Region(top)).count()
    texts = {shape.text_string: shape.text_pos for shape in cell.shapes(cell.layout().layer(*layer("Metal1.text"))).each()}
    pins = [shape.box for shape in cell.shapes(cell.layout().layer(*layer("Metal1.pin"))).each() if shape.is_box()]
    gates = [next(box for box in pins if box.contains(texts[name])) for name in ("GA", "GB")]
    assert gates[0].width() == gates[1].width() and gates[0].left == gates[1].left


def test_pair_ties_are_one_closed_ring():
    layout = new_layout()
    cell, _ = pair(layout, 8.0, 1.0, 4, dummies=1)
    taps = region(cell, "Activ") & region(cell, "pSD")
    assert taps.merged().count() == 1
    assert taps.merged().holes().count() == 1


# guard ring limits

def test_guard_ring_at_minimum():
    layout = new_layout()
    cell, _ = guard_ring(layout, 0.37, 0.87, width=0.30)
    ring = region(cell, "Activ").merged()
    assert ring.count() == 1 and ring.holes().count() == 1
    assert ring.holes().bbox() == db.Box(0, 0, 370, 870)
    assert region(cell, "Cont").count() >= 4
    assert labels(cell, "Metal1") == {"VSS": {"text", "pin"}}


@pytest.mark.parametrize(
    "inner, width, rule",
    [
        ((2, 2), 0.295, "^width = .*Cnt.a and Cnt.c"),
        ((0.365, 2), 0.30, "^inner_x = .*pSD.b"),
        ((2, 0.365), 0.30, "^inner_y = .*pSD.b"),
        ((0.37, 0.865), 0.30, "pSD.l"),
        ((0.865, 0.37), 0.30, "pSD.l"),
        ((2.001, 2), 0.30, "^inner_x = .*Offgrid"),
        ((2, 2), 0.302, "^width = .*Offgrid"),
    ],
)
def test_guard_ring_refuses(inner, width, rule):
    with pytest.raises(RuleError, match=rule):
        guard_ring(new_layout(), *inner, width=width)


def test_guard_ring_names_its_net():
    layout = new_layout()
    cell, ports = guard_ring(layout, 3, 3, name="ring", net="VSUB")
    assert set(labels(cell, "Metal1")) == {"VSUB"}
    assert cell.name == "ring" and list(ports) == ["VSUB"]


def test_guard_ring_contacts_every_side():
    layout = new_layout()
    cell, _ = guard_ring(layout, 4, 4, width=0.5)
    contacts = region(cell, "Cont")
    for side in (db.Box(-500, 0, 0, 4000), db.Box(4000, 0, 4500, 4000), db.Box(0, -500, 4000, 0), db.Box(0, 4000, 4000, 4500)):
        assert not (contacts & db.Region(side)).is_empty()


# proof cells

def test_proof_cells_write_one_top_cell_each(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "design/primitives/proof_cells.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for name in ("pair_classc", "pair_long", "pair_ring"):
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
        assert layout.cells() == 1


# kit DRC on the smallest shapes

def minimum_shapes(path):
    layout = new_layout()
    top = layout.create_cell("minimum")
    device = nmos(layout, 0.15, 0.13)
    ring, _ = guard_ring(layout, 0.37, 0.87, width=0.30, name="minimum_ring")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(db.Vector(3000, 0))))
    via_stack(Canvas(top), 6.0, 0, 6.29, 0.50)
    capacitor, _ = cap_cmim(layout, 1.14, 1.145, name="minimum_cmim")
    top.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(db.Vector(10000, 0))))
    layout.write(str(path))


def test_kit_drc_passes_minimum_device_and_ring(tmp_path):
    gds = tmp_path / "minimum.gds"
    minimum_shapes(gds)
    start = time.monotonic()
    categories, violations, output = kit_drc(gds, "minimum", tmp_path / "drc")
    assert time.monotonic() - start < 120
    assert {"M1.b", "Act.a", "LU.b", "MIM.a", "MIM.c", "MIM.d", "MIM.f", "TM1.a", "TV1.a"} <= categories
    assert violations == {}
    assert "No DRC violations" in output
