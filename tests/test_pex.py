import re
from pathlib import Path

import pytest

from pelac import pex
from pelac.devices import Canvas, new_layout
from pelac.primitives.capacitor_array import capacitor_array
from pelac.spiral_capacitance import Lumped

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"
PRIMITIVES = ROOT / "design" / "primitives"


def converted(cell, fixture, schematic, fingers=True):
    ports = pex.schematic_ports(schematic.read_text(), cell)
    return pex.convert((FIXTURES / fixture).read_text(), cell, ports, fingers=fingers)


def elements(text, letter):
    return [line.split() for line in text.splitlines() if line.startswith(letter)]


# conversion of captured kpex netlists

def test_capacitor_array_keeps_the_schematic_ports():
    text = converted("cap_array3", "cap_array3_kpex.spice", PRIMITIVES / "cap_array3.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt cap_array3 B D T0 T1 T2"
    assert lines[-1] == ".ends cap_array3"
    devices, capacitors = elements(text, "X"), elements(text, "C")
    assert len(devices) == 25
    assert all(device[3] == "cap_cmim" and device[4:] == ["w=4e-06", "l=4e-06", "m=1"] for device in devices)
    assert sum(device[1:3] == ["B", "T2"] for device in devices) == 4
    assert len(capacitors) == 15
    assert sum(float(capacitor[3]) for capacitor in capacitors) == pytest.approx(64.513e-15, rel=1e-4, abs=0)


# equal fingers and units as one instance

FINGERS = """.SUBCKT pair D G S B
X1 D G S B sg13_lv_nmos w=5u l=0.13u as=1.7p ad=0.95p ps=10.68u pd=5.38u
X2 S G D B sg13_lv_nmos w=5u l=0.13u as=0.95p ad=0.95p ps=5.38u pd=5.38u
X3 D G S B sg13_lv_nmos w=5u l=0.13u as=0.95p ad=1.7p ps=5.38u pd=10.68u
X4 D G2 S B sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
X5 D G S B sg13_lv_nmos w=4u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
X6 D G S B sg13_lv_nmos w=5u l=0.26u as=1.7p ad=1.7p ps=10.68u pd=10.68u
X7 S B S B sg13_lv_nmos w=5u l=0.13u as=1.7p ad=0.95p ps=10.68u pd=5.38u
X8 S B S B sg13_lv_nmos w=5u l=0.13u as=0.95p ad=1.7p ps=5.38u pd=10.68u
X9 D S cap_cmim w=3u l=3u m=1
X10 D S cap_cmim w=3u l=3u m=1
X11 S D cap_cmim w=3u l=3u m=1
X12 B B cap_cmim w=3u l=3u m=1
X13 D S B rppd w=0.5u l=20u ps=0 b=0 m=1
C1 D S 1f
.ENDS pair
"""


def merged(text=FINGERS):
    return {tuple(line.split()[1:]) for line in pex.convert(text, "pair", ["D", "G", "S", "B"]).splitlines()
            if line.startswith("X")}


def test_fingers_both_ways_round_are_one_instance():
    fingers = [device for device in merged() if device[-1] == "m=3"]
    assert fingers == [("D", "G", "S", "B", "sg13_lv_nmos", "w=5e-06", "l=1.3e-07",
                        "as=1.2e-12", "ad=1.2e-12", "ps=7.14667e-06", "pd=7.14667e-06", "m=3")]


def test_unequal_fingers_stay_apart():
    devices = [device for device in merged() if device[4] == "sg13_lv_nmos"]
    assert ("D", "G2", "S", "B", "sg13_lv_nmos", "w=5e-06", "l=1.3e-07", "as=1.7e-12", "ad=1.7e-12",
            "ps=1.068e-05", "pd=1.068e-05", "m=1") in devices
    assert sum(device[5] == "w=4e-06" for device in devices) == 1
    assert sum(device[6] == "l=2.6e-07" for device in devices) == 1


def test_shorted_dummies_share_both_sides():
    dummies = [device for device in merged() if device[:4] == ("S", "B", "S", "B")]
    assert dummies == [("S", "B", "S", "B", "sg13_lv_nmos", "w=5e-06", "l=1.3e-07",
                        "as=1.325e-12", "ad=1.325e-12", "ps=8.03e-06", "pd=8.03e-06", "m=2")]


def test_capacitor_units_merge_by_plate_and_shorted_ones_drop():
    capacitors = sorted(device for device in merged() if device[2] == "cap_cmim")
    assert capacitors == [("D", "S", "cap_cmim", "w=3u", "l=3u", "m=2"), ("S", "D", "cap_cmim", "w=3u", "l=3u", "m=1")]


def test_resistors_pass_unmerged():
    assert ("D", "S", "B", "rppd", "w=0.5u", "l=20u", "ps=0", "b=0") in merged()


def test_finger_without_areas_fails():
    with pytest.raises(pex.PexError, match="has no as"):
        merged(FINGERS.replace(" as=1.7p ad=0.95p", " ad=0.95p", 1))


def test_finger_of_several_fingers_fails():
    with pytest.raises(pex.PexError, match="more than one finger"):
        merged(FINGERS.replace("w=5u l=0.13u as=1.7p", "w=5u l=0.13u ng=2 as=1.7p", 1))


def test_untied_substrate_becomes_ground():
    text = converted("cap_array3", "cap_array3_kpex.spice", PRIMITIVES / "cap_array3.spice")
    grounded = [capacitor for capacitor in elements(text, "C") if "0" in capacitor[1:3]]
    assert len(grounded) == 5
    assert "sub!" not in text


def test_internal_nets_and_continued_lines():
    text = converted("thermometer3", "thermometer3_kpex.spice", CASES / "thermometer3.spice")
    assert text.splitlines()[0] == ".subckt thermometer3 D3 D4 D5 U0 U1 U2 U3 U4 U5 U6 VDD VSS"
    devices = elements(text, "X")
    assert len(devices) == 40
    assert {device[5] for device in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert all(len(device) == 12 and device[-1].startswith("pd=") for device in devices)
    assert not re.search(r"[$\\+]", text)
    assert "_4" in {node for device in devices for node in device[1:5]}


def test_inductor_is_a_kit_device():
    text = converted("ind3_flat", "ind3_flat_kpex.spice", CASES / "ind3_flat.spice")
    assert text.splitlines()[0] == ".subckt ind3_flat LA LC LB"
    assert elements(text, "X") == [["X1", "LA", "LC", "LB", "0", "inductor3", "w=2e-06", "s=2.097e-06", "d=2.5866e-05", "nr_r=2"]]
    assert len(elements(text, "C")) == 6


# the winding under the IND marker

def test_inductor_sizes_from_the_deck():
    # the deck reads the small spiral back a few nm off, which the 10 nm step of the primitive absorbs
    assert pex.inductor_sizes(["w=2e-06", "s=2.097e-06", "d=2.5866e-05", "nr_r=2"]) == (2, 2.0, 2.1, 38.07)
    assert pex.inductor_sizes(["w=8e-06", "s=2.1e-06", "d=0.0002184", "nr_r=4"]) == (4, 8.0, 2.1, 295.0)


@pytest.mark.parametrize("sizes, message", [
    (["w=2e-06", "s=2.1e-06", "d=2.584e-05"], "has no nr_r"),
    (["w=2e-06", "s=2.1e-06", "d=2.584e-05", "nr_r=2.5"], "not a whole number"),
])
def test_inductor_sizes_refused(sizes, message):
    with pytest.raises(pex.PexError, match=message):
        pex.inductor_sizes(sizes)


def stand_in_winding(lc=3e-15):
    asked = []

    def winding(*sizes):
        asked.append(sizes)
        return Lumped(la=1e-15, lb=2e-15, lc=lc, across=4e-15, substrate=6e-15 + lc, turn=1e-15, overlap=1e-15)
    return winding, asked


@pytest.mark.parametrize("substrate, node", [("sub!", "0"), ("VSS", "VSS")])
def test_winding_lands_on_the_device_nodes(substrate, node):
    text = (FIXTURES / "ind3_flat_kpex.spice").read_text().replace("sub!", substrate)
    ports = ["LA", "LC", "LB"] + ([substrate] if substrate != "sub!" else [])
    winding, asked = stand_in_winding()
    netlist = pex.convert(text, "ind3_flat", ports, winding=winding)
    assert asked == [(2, 2.0, 2.1, 38.07)]
    assert elements(netlist, "C")[6:] == [["C7", "LA", node, "1e-15"], ["C8", "LB", node, "2e-15"],
                                          ["C9", "LC", node, "3e-15"], ["C10", "LA", "LB", "4e-15"]]
    lines = netlist.splitlines()
    comment = lines.index(next(line for line in lines if line.startswith("* winding of X1 ")))
    assert lines[comment - 1].startswith("C6 ") and lines[comment + 1].startswith("C7 ")


def test_winding_of_a_grounded_tap_leaves_out_the_shorted_share():
    text = (FIXTURES / "ind3_flat_kpex.spice").read_text().replace("X$1 LA LC LB sub!", "X$1 LA LC LB LC")
    netlist = pex.convert(text, "ind3_flat", ["LA", "LC", "LB"], winding=stand_in_winding()[0])
    assert elements(netlist, "C")[6:] == [["C7", "LA", "LC", "1e-15"], ["C8", "LB", "LC", "2e-15"],
                                          ["C9", "LA", "LB", "4e-15"]]


def test_winding_out_of_range_fails():
    with pytest.raises(pex.PexError, match="lumped capacitance -1e-15 F from LC to 0"):
        pex.convert((FIXTURES / "ind3_flat_kpex.spice").read_text(), "ind3_flat", ["LA", "LC", "LB"],
                    winding=stand_in_winding(-1e-15)[0])


def test_winding_asked_for_inductors_only():
    winding, asked = stand_in_winding()
    pex.convert((FIXTURES / "cap_array3_kpex.spice").read_text(), "cap_array3", ["B", "D", "T0", "T1", "T2"], winding=winding)
    assert asked == []


def test_floating_metal_gets_a_path_to_ground():
    text = (FIXTURES / "cap_array3_kpex.spice").read_text().replace(".ENDS", "Cext_16 T0 \\$9 0.5f\n.ENDS")
    netlist = pex.convert(text, "cap_array3", ["B", "D", "T0", "T1", "T2"])
    assert "C16 T0 _9 5e-16" in netlist
    assert elements(netlist, "R") == [["Rfloat1", "_9", "0", "1e15"]]


# garbled kpex netlists

GARBLED = {
    "unknown element": (lambda text: text.replace("Cext_1 ", "Q1 T0 T1 B npn\nCext_1 "), "cannot read"),
    "unknown device": (lambda text: text.replace(" cap_cmim ", " cap_mystery ", 1), "no kit device"),
    "missing node": (lambda text: text.replace("X$1 D D ", "X$1 D ", 1), "cannot read"),
    "bad value": (lambda text: re.sub(r"(?m)^(Cext_1 \S+ \S+ )\S+", r"\1lots", text), "no number"),
    "truncated": (lambda text: text.split("Cext_9")[0], "no complete"),
    "no capacitance": (lambda text: re.sub(r"(?m)^Cext.*\n", "", text), "no capacitance"),
    "other cell": (lambda text: text.replace(".SUBCKT cap_array3", ".SUBCKT cap_array6"), "is not cap_array3"),
    "after the end": (lambda text: text + "Cext_99 B D 1f\n", "after .ENDS"),
    "stray continuation": (lambda text: "+ w=1u\n" + text, "continues nothing"),
}


@pytest.mark.parametrize("garble", GARBLED, ids=list(GARBLED))
def test_garbled_netlist_fails(garble):
    change, message = GARBLED[garble]
    original = (FIXTURES / "cap_array3_kpex.spice").read_text()
    text = change(original)
    assert text != original
    with pytest.raises(pex.PexError, match=message):
        pex.convert(text, "cap_array3", ["B", "D", "T0", "T1", "T2"])


def test_port_missing_from_the_layout_fails():
    with pytest.raises(pex.PexError, match="port T3 of the schematic"):
        pex.convert((FIXTURES / "cap_array3_kpex.spice").read_text(), "cap_array3", ["B", "D", "T0", "T1", "T2", "T3"])


def test_schematic_without_the_cell_fails():
    with pytest.raises(pex.PexError, match="no .subckt pair_long"):
        pex.schematic_ports((PRIMITIVES / "cap_array3.spice").read_text(), "pair_long")


# the runner

@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    drawing = new_layout()
    cell = capacitor_array(drawing, [1, 2, 4], 4.0, name="cap_array3").cell
    cell.flatten(True)
    # kpex names its run folder after the file, which need not be the cell's name
    path = tmp_path_factory.mktemp("gds") / "array.gds"
    drawing.write(str(path))
    return path


def test_missing_layout_fails(tmp_path):
    output = tmp_path / "cap_array3.spice"
    output.write_text("left by an earlier run\n")
    assert pex.main(["cap_array3", str(tmp_path / "none.gds"), str(PRIMITIVES / "cap_array3.spice"), str(output)]) == 1
    assert not output.exists()


def test_missing_schematic_fails(layout, tmp_path):
    with pytest.raises(pex.PexError, match="no file"):
        pex.extract("cap_array3", layout, tmp_path / "none.spice", tmp_path / "out.spice", tmp_path / "run")


def test_missing_kpex_fails(layout, tmp_path):
    with pytest.raises(pex.PexError, match="no kpex"):
        pex.extract("cap_array3", layout, PRIMITIVES / "cap_array3.spice", tmp_path / "out.spice", tmp_path / "run",
                    venv=tmp_path / "no-venv")


def test_missing_klayout_fails(layout, tmp_path, monkeypatch):
    monkeypatch.setenv("KPEX_KLAYOUT_EXE", str(tmp_path / "klayout"))
    with pytest.raises(pex.PexError, match="KLayout program"):
        pex.extract("cap_array3", layout, PRIMITIVES / "cap_array3.spice", tmp_path / "out.spice", tmp_path / "run")


def test_kpex_error_fails(layout, tmp_path):
    schematic = tmp_path / "nothing.spice"
    schematic.write_text(".subckt nothing A\n.ends\n")
    with pytest.raises(pex.PexError, match="kpex failed"):
        pex.extract("nothing", layout, schematic, tmp_path / "out.spice", tmp_path / "run")


def test_time_out_fails(layout, tmp_path):
    with pytest.raises(pex.PexError, match="timed out after 0.5 s"):
        pex.extract("cap_array3", layout, PRIMITIVES / "cap_array3.spice", tmp_path / "out.spice", tmp_path / "run",
                    time_out=0.5)


def test_capacitor_array_extracts(layout, tmp_path):
    output = tmp_path / "cap_array3.spice"
    assert pex.main(["cap_array3", str(layout), str(PRIMITIVES / "cap_array3.spice"), str(output),
                     "--run-folder", str(tmp_path / "run")]) == 0
    text = output.read_text()
    assert ".subckt cap_array3 B D T0 T1 T2" in text
    devices = elements(text, "X")
    assert {tuple(device[1:3]): device[-1] for device in devices} == {
        ("B", "D"): "m=2", ("B", "T2"): "m=4", ("B", "T1"): "m=2", ("B", "T0"): "m=1"}
    assert sum(float(capacitor[3]) for capacitor in elements(text, "C")) == pytest.approx(64.513e-15, rel=1e-4, abs=0)


# kpex's 2.5D engine gives half of the technology's sidewall coefficient, which the launcher mends

def test_two_topmetal2_lines_couple_as_the_technology_says(tmp_path):
    length, width, gap = 500.0, 8.0, 2.1
    layout = new_layout()
    cell = layout.create_cell("lines")
    canvas = Canvas(cell)
    for name, bottom in (("NA", 0.0), ("NB", width + gap)):
        canvas.rect("TopMetal2", 0.0, bottom, length, bottom + width)
        canvas.pin("TopMetal2", 0.0, bottom, width, bottom + width, name)
    gds = tmp_path / "lines.gds"
    layout.write(str(gds))
    netlist = pex.run_kpex("lines", gds, tmp_path / "run")
    _, _, capacitors = pex.read_netlist(netlist.read_text(), "lines")
    coupling = [farads for a, b, farads in capacitors if {a, b} == {"NA", "NB"}]

    # TopMetal2 sidewall of the kpex technology: 227.323 aF/um over (gap + 1.893 um)
    table = 227.323e-18 / (gap + 1.893) * length
    # the plate between the two sidewalls alone, 3 um high in oxide of 4.1
    plate = 8.854e-12 * 4.1 * 3.0 / gap * length * 1e-6
    assert sum(coupling) == pytest.approx(table, rel=0.01, abs=0)
    assert sum(coupling) > plate


# a merged instance simulates as its fingers do

SWITCH = """.SUBCKT switch D G S B
X1 D G S B sg13_lv_nmos w=5u l=0.13u as=1.7p ad=0.95p ps=10.68u pd=5.38u
X2 S G D B sg13_lv_nmos w=5u l=0.13u as=0.95p ad=0.95p ps=5.38u pd=5.38u
X3 D G S B sg13_lv_nmos w=5u l=0.13u as=0.95p ad=0.95p ps=5.38u pd=5.38u
X4 S G D B sg13_lv_nmos w=5u l=0.13u as=0.95p ad=1.7p ps=5.38u pd=10.68u
C1 D S 0.01f
.ENDS switch
"""


def test_merged_fingers_simulate_as_the_fingers(tmp_path):
    from kit import ngspice

    fingers = pex.convert(SWITCH, "switch", ["D", "G", "S", "B"], fingers=True).replace(".subckt switch", ".subckt fingers").replace(".ends switch", ".ends fingers")
    merged_text = pex.convert(SWITCH, "switch", ["D", "G", "S", "B"])
    assert sum(line.startswith("X") for line in merged_text.splitlines()) == 1
    kit = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = f"""merged against fingers
.lib {kit}/cornerMOSlv.lib mos_tt
{fingers}
{merged_text}
X1 d1 g1 0 0 fingers
X2 d2 g2 0 0 switch
VG1 g1 0 dc 0.7 ac 1
VG2 g2 0 dc 0.7 ac 1
VD1 d1 0 dc 0.6 ac 1
VD2 d2 0 dc 0.6 ac 1
.control
set num_threads=1
op
print i(vd1) i(vd2)
ac lin 1 2.4e9 2.4e9
print imag(i(vg1)) imag(i(vg2)) imag(i(vd1)) imag(i(vd2))
.endc
.end
"""
    code, output = ngspice(tmp_path, deck)
    assert code == 0, output[-2000:]
    values = dict(re.findall(r"^(\S+) = (\S+)$", output, re.M))
    for first, second in (("i(vd1)", "i(vd2)"), ("imag(i(vg1))", "imag(i(vg2))"), ("imag(i(vd1))", "imag(i(vd2))")):
        assert float(values[first]) != 0
        assert float(values[second]) == pytest.approx(float(values[first]), rel=1e-3, abs=0)
