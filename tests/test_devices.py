import klayout.db as db
import pytest

from pelac import technology
from pelac.devices import Canvas, new_layout, nmos, ptap, via_stack
from pelac.technology import RuleError, TechnologyError, layer, layer_map


def shapes(cell, name):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer(name))))
    return region


def canvas():
    layout = new_layout()
    return Canvas(layout.create_cell("top"))


# layer map

def test_layer_map_reads_kit():
    assert layer("Activ") == layer("Activ.drawing")
    assert layer("Metal1.pin")[0] == layer("Metal1")[0]


def test_layer_map_refuses_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing</name></properties>")
    with pytest.raises(TechnologyError, match="no Activ or Metal1"):
        layer_map(str(garbled))


def test_layer_map_refuses_missing_file(tmp_path):
    with pytest.raises(TechnologyError, match="missing"):
        layer_map(str(tmp_path / "none.lyp"))


def test_kit_root_refuses_unknown_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TechnologyError, match="no ihp-sg13g2 kit"):
        technology.kit_root()


def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechnologyError, match="PDK_ROOT"):
        technology.kit_root()


# nmos limits

def test_nmos_at_minimum_w_and_l():
    layout = new_layout()
    cell = nmos(layout, 0.15, 0.13)
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    assert gates.count() == 1
    assert gates.bbox().width() == 130 and gates.bbox().height() == 150


@pytest.mark.parametrize("w, l, ng", [(10.0, 10.0, 1), (15.0, 0.13, 100)])
def test_nmos_at_kit_maximum(w, l, ng):
    layout = new_layout()
    cell = nmos(layout, w, l, ng=ng)
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    assert gates.count() == ng
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())} == {(round(l * 1000), round(w / ng * 1000))}


@pytest.mark.parametrize("w, l, ng, rule", [
    (0.145, 0.13, 1, "^w = .*Act.a"),
    (0.29, 0.13, 2, "^w / ng = .*Act.a"),
    (0.15, 0.125, 1, "^l = .*Gat.a1"),
    (10.005, 0.13, 1, "^w = .*nmos_maxW"),
    (20.01, 0.13, 2, "^w / ng = .*nmos_maxW"),
    (1.0, 10.005, 1, "^l = .*nmos_maxL"),
    (15.15, 0.13, 101, "^ng = 101 .*nmos_maxNG"),
])
def test_nmos_past_a_limit(w, l, ng, rule):
    with pytest.raises(RuleError, match=rule):
        nmos(new_layout(), w, l, ng=ng)


@pytest.mark.parametrize("w, l, ng, name", [(0.152, 0.13, 1, "w"), (0.5, 0.132, 1, "l"), (1.0, 0.13, 3, "w")])
def test_nmos_off_grid(w, l, ng, name):
    with pytest.raises(RuleError, match=f"^{name} = .*Offgrid"):
        nmos(new_layout(), w, l, ng=ng)


@pytest.mark.parametrize("ng", [0, 1.5])
def test_nmos_refuses_a_finger_count(ng):
    with pytest.raises(RuleError, match="^ng = "):
        nmos(new_layout(), 1.0, 0.13, ng=ng)


def test_nmos_w_is_the_total_of_its_fingers():
    layout = new_layout()
    cell = nmos(layout, 4.0, 0.13, ng=4)
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    assert gates.count() == 4
    assert gates.area() == 4000 * 130
    assert shapes(cell, "Activ").merged().count() == 1
    assert shapes(cell, "Metal1").merged().count() == 5 + 1


def test_narrow_nmos_contacts_every_diffusion():
    layout = new_layout()
    cell = nmos(layout, 0.30, 0.13, ng=2)
    contacts = shapes(cell, "Cont") & shapes(cell, "Activ")
    assert contacts.count() == 3


def test_nmos_of_the_same_sizes_is_one_cell():
    layout = new_layout()
    first = nmos(layout, 2.0, 0.13, ng=2)
    assert nmos(layout, 2.0, 0.13, ng=2).cell_index() == first.cell_index()
    assert nmos(layout, 2.0, 0.13, ng=4).cell_index() != first.cell_index()
    assert sorted(cell.name for cell in layout.each_cell()) == ["nmos_w2000_l130_ng2", "nmos_w2000_l130_ng4"]


# taps

def test_ptap_at_minimum():
    drawing = canvas()
    ptap(drawing, 0, 0, 0.30, 0.64)
    assert shapes(drawing.cell, "Cont").count() == 2


@pytest.mark.parametrize("box, rule", [((0, 0, 0.295, 0.64), "Cnt.a and Cnt.c"), ((0, 0, 0.30, 0.63), "pSD.k")])
def test_ptap_under_minimum(box, rule):
    with pytest.raises(RuleError, match=rule):
        ptap(canvas(), *box)


# via stacks

def test_via_stack_at_minimum():
    drawing = canvas()
    via_stack(drawing, 0, 0, 0.29, 0.50)
    for via in range(1, 5):
        assert shapes(drawing.cell, f"Via{via}").count() == 1
    assert shapes(drawing.cell, "Metal5").area() == 290 * 500


@pytest.mark.parametrize("box, bottom, rule", [
    ((0, 0, 0.285, 0.50), 1, "V1.a and V1.c1"),
    ((0, 0, 0.285, 0.50), 3, "V3.a and V3.c1"),
    ((0, 0, 0.29, 0.495), 1, "M2.d"),
])
def test_via_stack_under_minimum(box, bottom, rule):
    with pytest.raises(RuleError, match=rule):
        via_stack(canvas(), *box, bottom=bottom)


def test_via_stack_off_grid():
    with pytest.raises(RuleError, match="Offgrid"):
        via_stack(canvas(), 0, 0, 1.002, 1.0)


def test_via_stack_refuses_upside_down():
    with pytest.raises(RuleError, match="Metal5 to Metal2"):
        via_stack(canvas(), 0, 0, 1.0, 1.0, bottom=5, top=2)


def test_large_via_array_keeps_wide_spacing():
    drawing = canvas()
    via_stack(drawing, 0, 0, 3.0, 3.0, bottom=1, top=2)
    vias = sorted({box.left for box in (polygon.bbox() for polygon in shapes(drawing.cell, "Via1").each())})
    assert min(b - a for a, b in zip(vias, vias[1:])) - 190 >= 290
