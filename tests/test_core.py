import importlib.util
from pathlib import Path

import pytest

from kit import assert_ports_are_pins
from pelac import pex
from pelac.devices import new_layout
from pelac.technology import layer_map

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "design" / "phase_shifter" / "core.spice"


def generator():
    spec = importlib.util.spec_from_file_location("core_cell", ROOT / "design" / "phase_shifter" / "core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = generator()


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    cell, ports = core.draw(layout)
    yield cell, ports
    del layout


def texts(cell):
    found = {}
    for name, (number, datatype) in layer_map().items():
        index = cell.layout().find_layer(number, datatype)
        if index is None or not name.endswith((".pin", ".text")):
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(name)
    return found


def test_ports_are_the_schematic_ports(drawn):
    _, ports = drawn
    assert sorted(ports) == sorted(pex.schematic_ports(SCHEMATIC.read_text(), "core"))


def test_ports_are_pins(drawn):
    # the inner nets' names for probes are text alone and are no ports
    cell, ports = drawn
    index = cell.layout().layer(*layer_map()["Metal1.text"])
    inner = [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string in ("GA", "GB", "VG")]
    assert len(inner) == 3
    for shape in inner:
        cell.shapes(index).erase(shape)
    assert_ports_are_pins(drawn)


def test_only_the_spiral_stays_a_cell_of_its_own():
    layout = new_layout()
    cell = core.core(layout)
    core.flatten_but_spiral(cell)
    children = {layout.cell(index).name for index in cell.each_child_cell()}
    assert children == {"core_spiral"}
    spiral = layout.cell("core_spiral")
    assert texts(spiral) == {"LA": {"IND.text"}, "LB": {"IND.text"}, "LC": {"IND.text"}}
    found = texts(cell)
    ports = set(pex.schematic_ports(SCHEMATIC.read_text(), "core"))
    assert set(found) == ports | {"GA", "GB", "VG"}
    assert {name: found[name] for name in ("GA", "GB", "VG")} == {name: {"Metal1.text"} for name in ("GA", "GB", "VG")}


def test_array_tank_ends_face_the_spiral(drawn):
    _, ports = drawn
    assert ports["OUTP"].box.center().x == pytest.approx(-ports["OUTN"].box.center().x, abs=1e-3)
    assert ports["OUTP"].box.center().x < 0
    assert ports["INN"].box.center().x < 0 < ports["INP"].box.center().x
