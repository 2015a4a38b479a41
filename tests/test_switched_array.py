from pathlib import Path

import klayout.db as db
import pytest

from kit import assert_ports_are_pins, kit_drc, load_generator
from pelac import centroid, lvs, sizing
from pelac.devices import new_layout
from pelac.primitives.capacitor_array import capacitor_array
from pelac.technology import RuleError, layer

ROOT = Path(__file__).resolve().parents[1]
CELL = "switched_array"
SCHEMATIC = ROOT / "design" / "primitives" / f"{CELL}.spice"
INPUTS = ["D0", "D1", "D2", "U0", "U1", "U2", "U3", "U4", "U5", "U6"]
PORTS = ["P", "N"] + INPUTS + ["VDD", "VSS"]

generator = load_generator(CELL)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    generator.main([str(folder)])
    return folder / f"{CELL}.gds"


# layout

def test_kit_drc_passes(layout, tmp_path):
    categories, violations, output = kit_drc(layout, CELL, tmp_path / "drc")
    assert {"Act.b", "pSD.b", "pSD.j", "EXTB.b", "Sal.d", "Rppd.c", "M1.d", "M2.e", "M5.e", "MIM.b", "TV1.c", "TV1.d", "TM1.a", "TM1.b"} <= categories
    assert violations == {}
    assert "No DRC violations" in output


def test_ports_are_pins():
    cells = new_layout()
    drawn = generator.draw(cells)
    assert drawn.cell.name == CELL
    assert sorted(drawn.ports) == sorted(PORTS)
    layers = {name: "TopMetal2" if name in ("P", "N") else "Metal1" for name in PORTS}
    assert {name: port.layer for name, port in drawn.ports.items()} == layers
    assert_ports_are_pins(drawn)


# the children's own pins are left out, so the flattened cell names only its ports and VB
def test_flat_cell_has_no_other_labels(layout):
    drawing = db.Layout()
    drawing.read(str(layout))
    top = drawing.cell(CELL)
    texts = []
    for index in drawing.layer_indexes():
        texts += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(PORTS * 2 + ["VB"])


def vb_label(layout):
    drawing = db.Layout()
    drawing.read(str(layout))
    labels = [shape.text for shape in drawing.cell(CELL).shapes(drawing.layer(*layer("Metal4"))).each() if shape.is_text()]
    assert [label.string for label in labels] == ["VB"]
    return drawing, labels[0]


# the kit's KLayout LVS would take a text purpose label for a pin
def test_vb_label_on_drawn_metal4(layout):
    drawing, label = vb_label(layout)
    top = drawing.cell(CELL)
    metal = db.Region(top.begin_shapes_rec(drawing.layer(*layer("Metal4"))))
    spot = db.Region(db.Box(label.trans.disp, label.trans.disp).enlarged(1, 1))
    assert not metal.interacting(spot).is_empty()
    for name in ("Metal4.pin", "Metal4.text"):
        assert top.shapes(drawing.layer(*layer(name))).is_empty()


def test_same_layout_gives_one_cell():
    cells = new_layout()
    first = generator.draw(cells)
    again = generator.draw(cells)
    assert again.cell.cell_index() == first.cell.cell_index()
    assert again.ports == first.ports


def test_weights_and_inputs_must_pair(monkeypatch):
    monkeypatch.setattr(generator, "WEIGHTS", generator.WEIGHTS[:-1])
    with pytest.raises(RuleError, match="^9 weights and 10 inputs"):
        generator.draw(new_layout())


def schematic_lines():
    lines = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            values = {key: float(value.rstrip("u")) for key, value in (field.split("=") for field in fields if "=" in field)}
            lines[fields[0]] = (nodes, values)
    return lines


# the schematic's sizes are the ones pelac.sizing gives the generator
def test_schematic_follows_sizing():
    lines = schematic_lines()
    side = sizing.switched_unit_side(sizing.size_tank(array_off=sizing.SWITCHED_OFF_F))
    for line, weight in enumerate(generator.WEIGHTS):
        ramp = sizing.ramp_mim_side(weight)
        expected = {
            f"XCP{line}": (["P", f"BP{line}", "cap_cmim"], {"w": side, "l": side, "m": weight}),
            f"XCN{line}": (["N", f"BN{line}", "cap_cmim"], {"w": side, "l": side, "m": weight}),
            f"XS{line}": ([f"BP{line}", f"G{line}", f"BN{line}", "VSS", "sg13_lv_nmos"],
                          {"w": sizing.switch_width(weight), "l": sizing.SWITCH_L_UM, "ng": weight}),
            f"XRP{line}": ([f"BP{line}", "VB", "VSS", "rppd"], {"w": sizing.RAMP_W_UM, "l": sizing.bias_length(weight)}),
            f"XRN{line}": ([f"BN{line}", "VB", "VSS", "rppd"], {"w": sizing.RAMP_W_UM, "l": sizing.bias_length(weight)}),
            f"XR{line}": ([INPUTS[line], f"G{line}", "VSS", "rppd"], {"w": sizing.RAMP_W_UM, "l": sizing.RAMP_L_UM}),
            f"XCR{line}": ([f"G{line}", "VSS", "cap_cmim"], {"w": ramp, "l": ramp}),
        }
        for name, (nodes, values) in expected.items():
            assert lines[name][0] == nodes
            assert lines[name][1] == pytest.approx(values, abs=1e-9)
    tracking = {
        "XRT": (["VDD", "TAP", "VSS", "rppd"], {"w": sizing.RAMP_W_UM, "l": sizing.TRACKING_DIVIDER_L_UM}),
        "XRB": (["TAP", "VSS", "VSS", "rppd"], {"w": sizing.RAMP_W_UM, "l": sizing.TRACKING_DIVIDER_L_UM}),
        "XF": (["VDD", "TAP", "VB", "VSS", "sg13_lv_nmos"],
               {"w": sizing.TRACKING_FOLLOWER_W_UM, "l": sizing.TRACKING_FOLLOWER_L_UM, "ng": sizing.TRACKING_FOLLOWER_FINGERS}),
        "XS": (["VB", "BIAS", "VSS", "VSS", "sg13_lv_nmos"],
               {"w": sizing.TRACKING_SINK_W_UM, "l": sizing.TRACKING_SINK_L_UM, "ng": sizing.TRACKING_SINK_FINGERS}),
        "XD": (["BIAS", "BIAS", "VSS", "VSS", "sg13_lv_nmos"],
               {"w": sizing.TRACKING_DIODE_W_UM, "l": sizing.TRACKING_DIODE_L_UM, "ng": sizing.TRACKING_DIODE_FINGERS}),
        "XRR": (["VDD", "BIAS", "VSS", "rppd"], {"w": sizing.RAMP_W_UM, "l": sizing.TRACKING_MIRROR_L_UM}),
        "XCB": (["VB", "VSS", "cap_cmim"], {"w": sizing.TRACKING_DECOUPLING_UM, "l": sizing.TRACKING_DECOUPLING_UM}),
    }
    for name, (nodes, values) in tracking.items():
        assert lines[name][0] == nodes
        assert lines[name][1] == pytest.approx(values, abs=1e-9)
    assert len(lines) == 7 * len(generator.WEIGHTS) + len(tracking)


def test_schematic_ports_and_devices():
    header = [line.split() for line in SCHEMATIC.read_text().splitlines() if line.startswith(".subckt")]
    assert header == [[".subckt", CELL] + PORTS]
    models = [nodes[-1] for nodes, _ in schematic_lines().values()]
    assert {model: models.count(model) for model in set(models)} == {"sg13_lv_nmos": 13, "rppd": 33, "cap_cmim": 31}


# kit LVS

def test_kit_lvs_matches(layout, tmp_path):
    assert lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run") == (CELL, True, "match")

    # every switch has as much drain diffusion as source diffusion
    database = db.LayoutVsSchematic()
    database.read(str(tmp_path / "run" / f"{CELL}.lvsdb"))
    xref = database.xref()
    devices = {}
    for circuit in xref.each_circuit_pair():
        for pair in xref.each_device_pair(circuit):
            devices[pair.second().expanded_name()] = pair.first()
    classes = [device.device_class().name for device in devices.values()]
    assert {name: classes.count(name) for name in set(classes)} == {"sg13_lv_nmos": 13, "rppd": 33, "cap_cmim": 31}
    for line in range(len(generator.WEIGHTS)):
        device = devices[f"XS{line}"]
        assert device.parameter("AS") == pytest.approx(device.parameter("AD"), rel=1e-9)
        assert device.parameter("PS") == pytest.approx(device.parameter("PD"), rel=1e-9)

    # the VB label lies on the net matched with VB
    drawing, label = vb_label(layout)
    point = label.trans.disp.to_dtype(drawing.dbu)
    found = set()
    for name in database.layer_names():
        net = database.probe_net(database.layer_by_name(name), point)
        if net and xref.other_net_for(net):
            found.add(xref.other_net_for(net).name)
    assert "VB" in found


def test_kit_lvs_refuses_swapped_inputs(layout, tmp_path):
    text = SCHEMATIC.read_text()
    assert text.count("\nXR0 D0 G0 ") == 1 and text.count("\nXR1 D1 G1 ") == 1
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(text.replace("\nXR0 D0 G0 ", "\nXR0 D1 G0 ").replace("\nXR1 D1 G1 ", "\nXR1 D0 G1 "))
    result = lvs.run(CELL, layout, schematic, tmp_path / "run")
    assert result == (CELL, False, "mismatch (pin D0 is D1 in schematic, pin D1 is D0 in schematic)")


def test_kit_lvs_refuses_miswired_follower(layout, tmp_path):
    text = SCHEMATIC.read_text()
    assert text.count("\nXF VDD TAP VB VSS ") == 1
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(text.replace("\nXF VDD TAP VB VSS ", "\nXF TAP VDD VB VSS "))
    cell, passed, reason = lvs.run(CELL, layout, schematic, tmp_path / "run")
    assert (cell, passed) == (CELL, False)
    assert reason.startswith("mismatch (")


# centroid of each placed array

def placed_arrays():
    cells = new_layout()
    top = generator.switched_array(cells)
    side = sizing.switched_unit_side(sizing.size_tank(array_off=sizing.SWITCHED_OFF_F))
    ports = capacitor_array(new_layout(), generator.WEIGHTS, side).ports
    instances = [instance for instance in top.each_inst() if instance.cell.name == f"{CELL}_side"]
    return cells, instances, ports


def test_arrays_face_each_other():
    cells, instances, _ = placed_arrays()
    transforms = sorted((instance.dcplx_trans for instance in instances), key=lambda trans: trans.disp.y)
    assert len(transforms) == 2
    below, above = transforms
    assert below.is_mirror() and not above.is_mirror()
    assert below.disp.y == pytest.approx(-above.disp.y, abs=1e-9)
    assert below.disp.x == above.disp.x


# centroid reads the weights' labels, which the cell leaves out, so they are put back on a copy
@pytest.mark.parametrize("mirrored", [False, True])
def test_each_array_is_centred(tmp_path, mirrored):
    cells, instances, ports = placed_arrays()
    instance = next(instance for instance in instances if instance.dcplx_trans.is_mirror() == mirrored)
    trans = instance.dcplx_trans
    copy = new_layout()
    cell = copy.create_cell("placed")
    source = instance.cell
    for index in source.layout().layer_indexes():
        info = source.layout().get_info(index)
        shapes = db.Region(source.begin_shapes_rec(index)).transformed(trans.to_itrans(copy.dbu))
        cell.shapes(copy.layer(info)).insert(shapes)
    labels = copy.layer(*layer("Metal3.text"))
    for name, port in ports.items():
        if name.startswith("T"):
            centre = port.box.transformed(trans).center()
            cell.shapes(labels).insert(db.Text(name, db.Trans(round(centre.x / copy.dbu), round(centre.y / copy.dbu))))
    path = tmp_path / "placed.gds"
    copy.write(str(path))
    offsets = centroid.offsets(path, "placed")
    assert set(offsets) == {f"T{line}" for line in range(len(generator.WEIGHTS))}
    assert centroid.check(path, "placed")[1] <= 0.005
