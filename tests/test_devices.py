import klayout.db as db
import pytest

from kit import kit_drc
from pelac import lvs, technology
from pelac.devices import Canvas, new_layout, nmos, ntap, pmos, pmos_row, ptap, rppd, via_stack
from pelac.technology import RuleError, TechnologyError, layer, layer_map, rules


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


# pmos limits

def test_pmos_at_minimum_w_and_l():
    layout = new_layout()
    cell = pmos(layout, 0.15, 0.13)
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    assert gates.count() == 1
    assert gates.bbox().width() == 130 and gates.bbox().height() == 150
    assert (gates - shapes(cell, "pSD") - shapes(cell, "NWell")).is_empty()


@pytest.mark.parametrize("w, l, ng", [(10.0, 10.0, 1), (15.0, 0.13, 100)])
def test_pmos_at_kit_maximum(w, l, ng):
    layout = new_layout()
    cell = pmos(layout, w, l, ng=ng)
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    assert gates.count() == ng
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())} == {(round(l * 1000), round(w / ng * 1000))}


@pytest.mark.parametrize("w, l, ng, rule", [
    (0.145, 0.13, 1, "^w = 0.145 um is under 0.150 um .*sg13_lv_pmos.*Act.a"),
    (0.29, 0.13, 2, "^w / ng = 0.145 .*Act.a"),
    (0.15, 0.125, 1, "^l = 0.125 um is under 0.130 um .*sg13_lv_pmos.*Gat.a2"),
    (10.005, 0.13, 1, "^w = 10.005 um is over .*pmos_maxW"),
    (20.01, 0.13, 2, "^w / ng = 10.005 .*pmos_maxW"),
    (1.0, 10.005, 1, "^l = 10.005 um is over .*pmos_maxL"),
    (15.15, 0.13, 101, "^ng = 101 .*sg13_lv_pmos.*pmos_maxNG"),
])
def test_pmos_past_a_limit(w, l, ng, rule):
    with pytest.raises(RuleError, match=rule):
        pmos(new_layout(), w, l, ng=ng)


@pytest.mark.parametrize("w, l, ng, name", [(0.152, 0.13, 1, "w"), (0.5, 0.132, 1, "l"), (1.0, 0.13, 3, "w")])
def test_pmos_off_grid(w, l, ng, name):
    with pytest.raises(RuleError, match=f"^{name} = .*Offgrid"):
        pmos(new_layout(), w, l, ng=ng)


@pytest.mark.parametrize("ng", [0, 1.5])
def test_pmos_refuses_a_finger_count(ng):
    with pytest.raises(RuleError, match="^ng = "):
        pmos(new_layout(), 1.0, 0.13, ng=ng)


def test_pmos_sits_in_a_tied_well():
    layout = new_layout()
    cell = pmos(layout, 4.0, 0.13, ng=4)
    well = shapes(cell, "NWell").merged()
    implant = shapes(cell, "pSD")
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    assert well.count() == 1
    assert gates.count() == 4 and gates.area() == 4000 * 130
    assert ((shapes(cell, "Activ") & implant) - well.sized(-round(rules["NW.c"] * 1000))).is_empty()

    # one N+ tie, contacted and under metal1
    tie = shapes(cell, "Activ") - implant
    assert tie.merged().count() == 1
    assert (tie - well.sized(-round(rules["NW.e"] * 1000))).is_empty()
    assert (shapes(cell, "Cont") & tie).count() >= 2
    assert (tie - shapes(cell, "Metal1")).is_empty()
    assert shapes(cell, "Metal1").merged().count() == 5 + 1 + 1


@pytest.mark.parametrize("finger_w", [0.5, 2.0])
def test_pmos_row_implant_covers_every_gate_head(finger_w):
    drawing = canvas()
    pmos_row(drawing, finger_w, 0.13, ["top", "bottom", "both"])
    poly = shapes(drawing.cell, "GatPoly")
    assert (poly - shapes(drawing.cell, "pSD")).is_empty()
    assert ((shapes(drawing.cell, "Activ") & poly).sized(round(rules["pSD.i"] * 1000)) - shapes(drawing.cell, "pSD")).is_empty()
    assert (shapes(drawing.cell, "Activ").sized(round(rules["NW.c"] * 1000)) - shapes(drawing.cell, "NWell")).is_empty()


def test_pmos_of_the_same_sizes_is_one_cell():
    layout = new_layout()
    first = pmos(layout, 2.0, 0.13, ng=2)
    assert pmos(layout, 2.0, 0.13, ng=2).cell_index() == first.cell_index()
    assert nmos(layout, 2.0, 0.13, ng=2).cell_index() != first.cell_index()
    assert sorted(cell.name for cell in layout.each_cell()) == ["nmos_w2000_l130_ng2", "pmos_w2000_l130_ng2"]


def pmos_shapes(path):
    layout = new_layout()
    top = layout.create_cell("pmos_drc")

    # each well is a net of its own, so the wells stand NW.b1 (1.8 um) apart
    for offset, (w, l, ng) in ((0, (0.15, 0.13, 1)), (4000, (4.0, 0.13, 4)), (10000, (0.45, 0.5, 3))):
        cell = pmos(layout, w, l, ng=ng)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(offset, 0))))
    layout.write(str(path))


def test_kit_drc_passes_pmos(tmp_path):
    gds = tmp_path / "pmos_drc.gds"
    pmos_shapes(gds)
    categories, violations, output = kit_drc(gds, "pmos_drc", tmp_path / "drc")
    assert {"NW.c", "NW.e", "pSD.c", "pSD.d1", "pSD.i", "Cnt.g1", "Act.b", "Act.d", "Gat.a2", "M1.b"} <= categories
    assert violations == {}
    assert "No DRC violations" in output


# the body is tied to the source through the tie, as a digital gate ties it
PMOS_SCHEMATIC = """* one pmos, body and source on the NWell tie

.subckt pmos_lvs D G S
XM1 D G S S sg13_lv_pmos w={w}u l={l}u ng={ng}
.ends
"""


def pmos_lvs_layout(folder, w, l, ng):
    layout = new_layout()
    top = layout.create_cell("pmos_lvs")
    cell = pmos(layout, w, l, ng=ng)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    metal = shapes(cell, "Metal1").merged()
    diffusion = shapes(cell, "Activ") & shapes(cell, "pSD")
    tie = metal.interacting(shapes(cell, "Activ") - shapes(cell, "pSD")).bbox().to_dtype(layout.dbu)
    strips = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in metal.interacting(diffusion).each()), key=lambda box: box.left)
    bar = (metal - metal.interacting(shapes(cell, "Activ"))).bbox().to_dtype(layout.dbu)
    assert len(strips) == ng + 1
    drawing = Canvas(top)

    # sources down to the tie, drains joined on metal2
    for strip in strips[::2]:
        drawing.rect("Metal1", strip.left, tie.top - 0.1, strip.right, strip.bottom + 0.1)
    drains = strips[1::2]
    middle = round((drains[0].bottom + drains[0].top) / 2, 3)
    for strip in drains:
        centre = round((strip.left + strip.right) / 2, 3)
        drawing.rect("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
    drawing.rect("Metal2", drains[0].left - 0.05, middle - 0.1, max(drains[-1].right + 0.05, drains[0].left + 0.75), middle + 0.1)
    drawing.pin("Metal2", drains[0].left - 0.05, middle - 0.1, drains[0].right + 0.05, middle + 0.1, "D")
    drawing.pin("Metal1", bar.left, bar.bottom, bar.right, bar.top, "G")
    drawing.pin("Metal1", tie.left, tie.bottom, tie.right, tie.top, "S")
    path = folder / "pmos_lvs.gds"
    layout.write(str(path))
    return path


def extracted_mos(report):
    database = db.LayoutVsSchematic()
    database.read(str(report))
    devices = [device for circuit in database.netlist().each_circuit() for device in circuit.each_device()]
    assert len(devices) == 1
    device = devices[0]

    # the kit's deck merges the fingers into one device and keeps each one's abstract
    return device.device_class().name, device.parameter("W"), device.parameter("L"), 1 + len(list(device.each_combined_abstract()))


@pytest.mark.parametrize("w, l, ng", [(0.15, 0.13, 1), (2.0, 0.5, 2), (3.0, 0.13, 3)])
def test_kit_lvs_reads_pmos(tmp_path, w, l, ng):
    layout = pmos_lvs_layout(tmp_path, w, l, ng)
    schematic = tmp_path / "pmos_lvs.spice"
    schematic.write_text(PMOS_SCHEMATIC.format(w=w, l=l, ng=ng))
    result = lvs.run("pmos_lvs", layout, schematic, tmp_path / "run", time_out=120)
    assert result == ("pmos_lvs", True, "match")
    name, width, length, fingers = extracted_mos(tmp_path / "run" / "pmos_lvs.lvsdb")
    assert name == "sg13_lv_pmos"
    assert (width, length, fingers) == (pytest.approx(w), pytest.approx(l), ng)


@pytest.mark.parametrize("w, l", [(2.995, 0.13), (3.0, 0.135)])
def test_kit_lvs_refuses_pmos_one_step_off(tmp_path, w, l):
    layout = pmos_lvs_layout(tmp_path, 3.0, 0.13, 3)
    schematic = tmp_path / "pmos_lvs.spice"
    schematic.write_text(PMOS_SCHEMATIC.format(w=w, l=l, ng=3))
    result = lvs.run("pmos_lvs", layout, schematic, tmp_path / "run", time_out=120)
    assert not result.passed
    assert result.reason.startswith("mismatch (device XM1")


# taps

def test_ntap_at_minimum():
    drawing = canvas()
    ntap(drawing, 0, 0, 0.30, 0.41)
    assert shapes(drawing.cell, "Cont").count() == 1
    assert shapes(drawing.cell, "pSD").is_empty()
    assert shapes(drawing.cell, "NWell").bbox() == db.Box(-240, -240, 540, 650)


@pytest.mark.parametrize("box, rule", [
    ((0, 0, 0.295, 0.50), "^tap width = 0.295 .*Cnt.a and Cnt.c"),
    ((0, 0, 0.50, 0.295), "^tap height = 0.295 .*Cnt.a and Cnt.c"),
    ((0, 0, 0.30, 0.405), "^tap area 0.1215 um2 .*Act.d"),
    ((0, 0, 0.30, 0.412), "^y1 = 0.412 .*Offgrid"),
])
def test_ntap_past_a_limit(box, rule):
    with pytest.raises(RuleError, match=rule):
        ntap(canvas(), *box)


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


# rppd


def body(cell):
    marker = shapes(cell, "PolyRes")
    assert marker.count() == 1
    box = marker.bbox()
    return box.width(), box.height()


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (1000.0, 1000.0), (0.5, 1000.0), (1000.0, 0.5)])
def test_rppd_at_limits(w, l):
    layout = new_layout()
    cell, _ = rppd(layout, w, l)
    assert body(cell) == (round(w * 1000), round(l * 1000))


@pytest.mark.parametrize("w, l, rule", [
    (0.495, 1.0, "^w = 0.495 um is under 0.500 um .*Rppd.a"),
    (1.0, 0.495, "^l = 0.495 um is under 0.500 um .*Rppd.e"),
    (1000.005, 1.0, "^w = 1000.005 um is over 1000.000 um.*rppd_maxW"),
    (1.0, 1000.005, "^l = 1000.005 um is over 1000.000 um.*rppd_maxL"),
    (0.502, 1.0, "^w = 0.502 um .*Offgrid"),
    (1.0, 0.502, "^l = 0.502 um .*Offgrid"),
])
def test_rppd_past_a_limit(w, l, rule):
    with pytest.raises(RuleError, match=rule):
        rppd(new_layout(), w, l)


@pytest.mark.parametrize("w, l", [(1.0, 10.0), (10.0, 1.0), (0.75, 2.5)])
def test_rppd_body_reads_back(w, l):
    layout = new_layout()
    cell, _ = rppd(layout, w, l)
    assert body(cell) == (round(w * 1000), round(l * 1000))

    # the kit's LVS finds its resistor where all four layers meet
    resistor = shapes(cell, "PolyRes") & shapes(cell, "GatPoly") & shapes(cell, "pSD") & shapes(cell, "SalBlock") & shapes(cell, "EXTBlock")
    assert resistor.count() == 1
    assert resistor.bbox() == shapes(cell, "PolyRes").bbox()
    assert (shapes(cell, "SalBlock") & shapes(cell, "GatPoly")).bbox() == shapes(cell, "PolyRes").bbox()


def test_rppd_contacts_sit_exactly_rppd_c_from_the_body():
    layout = new_layout()
    cell, _ = rppd(layout, 1.0, 10.0)
    contacts = shapes(cell, "Cont")
    gap = round(rules["Rppd.c"] * 1000)
    assert {box.top for box in (polygon.bbox() for polygon in contacts.each()) if box.top < 0} == {-gap}
    assert {box.bottom for box in (polygon.bbox() for polygon in contacts.each()) if box.bottom > 0} == {10000 + gap}
    assert (contacts - shapes(cell, "GatPoly")).is_empty()
    assert (contacts & shapes(cell, "SalBlock")).is_empty()


def test_rppd_of_the_same_sizes_is_one_cell():
    layout = new_layout()
    first, _ = rppd(layout, 1.0, 10.0)
    assert rppd(layout, 1.0, 10.0).cell.cell_index() == first.cell_index()
    assert rppd(layout, 10.0, 1.0).cell.cell_index() != first.cell_index()
    assert sorted(cell.name for cell in layout.each_cell()) == ["rppd_w10000_l1000", "rppd_w1000_l10000"]
    with pytest.raises(RuleError, match="second cell"):
        rppd(layout, 1.0, 10.0, name="other")


def test_rppd_ports_are_metal1_pins_at_the_heads():
    layout = new_layout()
    cell, ports = rppd(layout, 1.0, 10.0)
    assert set(ports) == {"PLUS", "MINUS"}
    assert rppd(layout, 1.0, 10.0).ports == ports
    pins = shapes(cell, "Metal1.pin")
    assert pins.count() == 2
    for text, port in ports.items():
        assert port.layer == "Metal1"
        box = db.Box(*(round(value * 1000) for value in (port.box.left, port.box.bottom, port.box.right, port.box.top)))
        assert box in {polygon.bbox() for polygon in pins.each()}
        assert (db.Region(box) - shapes(cell, "Metal1")).is_empty()
        for purpose in ("pin", "text"):
            places = [shape.text_pos for shape in cell.shapes(layout.layer(*layer(f"Metal1.{purpose}"))).each() if shape.is_text() and shape.text_string == text]
            assert len(places) == 1 and box.contains(places[0])
    assert ports["PLUS"].box.top < 0 < 10.0 < ports["MINUS"].box.bottom


def rppd_shapes(path):
    layout = new_layout()
    top = layout.create_cell("rppd_drc")
    for offset, (w, l) in ((0, (0.5, 0.5)), (3000, (1.0, 10.0))):
        cell, _ = rppd(layout, w, l)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(offset, 0))))
    layout.write(str(path))


def test_kit_drc_passes_rppd(tmp_path):
    gds = tmp_path / "rppd_drc.gds"
    rppd_shapes(gds)
    categories, violations, output = kit_drc(gds, "rppd_drc", tmp_path / "drc")
    assert {"Rppd.a", "Rppd.b", "Rppd.c", "Rppd.d", "Rppd.e", "Sal.e", "EXTB.c", "M1.d"} <= categories
    assert violations == {}
    assert "No DRC violations" in output


# the kit's reader takes a poly resistor only as an R line; an X line is a subcircuit call
RPPD_SCHEMATIC = """* one rppd beside a substrate tap

.subckt rppd_lvs PLUS MINUS VSS
RR1 PLUS MINUS VSS rppd w={w}u l={l}u m=1 b=0
.ends
"""


@pytest.fixture(scope="module")
def rppd_lvs_layout(tmp_path_factory):
    layout = new_layout()
    top = layout.create_cell("rppd_lvs")
    cell, ports = rppd(layout, 1.0, 10.0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    drawing = Canvas(top)
    ptap(drawing, 3.0, 0.0, 3.3, 1.0)
    drawing.pin("Metal1", 3.0, 0.0, 3.3, 1.0, "VSS")
    for text, port in ports.items():
        drawing.pin("Metal1", port.box.left, port.box.bottom, port.box.right, port.box.top, text)
    path = tmp_path_factory.mktemp("rppd_lvs") / "rppd_lvs.gds"
    layout.write(str(path))
    return path


def extracted_sizes(report):
    database = db.LayoutVsSchematic()
    database.read(str(report))
    devices = [device for circuit in database.netlist().each_circuit() for device in circuit.each_device()]
    assert len(devices) == 1 and devices[0].device_class().name == "rppd"
    return devices[0].parameter("w"), devices[0].parameter("l"), devices[0].parameter("b")


def test_kit_lvs_matches_rppd(rppd_lvs_layout, tmp_path):
    schematic = tmp_path / "rppd_lvs.spice"
    schematic.write_text(RPPD_SCHEMATIC.format(w=1, l=10))
    result = lvs.run("rppd_lvs", rppd_lvs_layout, schematic, tmp_path / "run", time_out=120)
    assert result == ("rppd_lvs", True, "match")
    assert extracted_sizes(tmp_path / "run" / "rppd_lvs.lvsdb") == pytest.approx((1.0, 10.0, 0.0))


@pytest.mark.parametrize("w, l", [(1, 9.995), (0.995, 10)])
def test_kit_lvs_refuses_rppd_one_step_off(rppd_lvs_layout, tmp_path, w, l):
    schematic = tmp_path / "rppd_lvs.spice"
    schematic.write_text(RPPD_SCHEMATIC.format(w=w, l=l))
    result = lvs.run("rppd_lvs", rppd_lvs_layout, schematic, tmp_path / "run", time_out=120)
    assert not result.passed
    assert result.reason.startswith("mismatch (device R1")
