import re
from pathlib import Path

import pytest

from kit import ngspice
from pelac import sizing

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "design" / "primitives" / "switched_array.spice"
VDD_V = 1.2
HEADER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27"]


def simulate(folder, lines):
    code, output = ngspice(folder, "\n".join(lines) + "\n")
    assert code == 0, output[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def parameters(name):
    match = re.search(rf"(?m)^{name} (.*)$", SCHEMATIC.read_text())
    assert match, f"{name} is not in the schematic"
    return dict(field.split("=") for field in match.group(1).split() if "=" in field)


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


def current_at(folder, instance, gate, source, drain=VDD_V):
    """Drain current of one schematic device alone, its bulk at VSS."""
    found = parameters(instance)
    geometry = " ".join(f"{key}={found[key]}" for key in ("w", "l", "ng"))
    return simulate(folder, ["one device", *HEADER, f"VD d 0 {drain}", f"VG g 0 {gate}", f"VS s 0 {source}",
                            f"XM d g s 0 sg13_lv_nmos {geometry}",
                            ".control", "op", "let drain_a = -i(vd)", "print drain_a", ".endc", ".end"])["drain_a"]


def gate_for(folder, instance, current, source):
    low, high = source, source + VDD_V
    for _ in range(20):
        middle = (low + high) / 2
        if current_at(folder, instance, middle, source) > current:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# the sink's reference, mirror and the follower by hand, each device taken alone from the kit's model
def test_vb_against_a_hand_calculation(tmp_path):
    lines = " ".join(["0"] * 10)
    full = simulate(tmp_path / "array", [
        "tracking bias in the array", *HEADER, f".include {SCHEMATIC}",
        f"VDD vdd 0 {VDD_V}", f"VP p 0 {VDD_V}", f"VN n 0 {VDD_V}", f"X1 p n {lines} vdd 0 switched_array",
        ".control", "op", "let vb_v = v(x1.vb)", "let sink_a = @n.x1.xs.nsg13_lv_nmos[ids]", "print vb_v sink_a",
        ".endc", ".end"])

    reference = parameters("XRR")
    resistance = sizing.rppd_resistance(microns(reference["w"]), microns(reference["l"]))
    low, high = 0.0, VDD_V
    for _ in range(20):
        diode = (low + high) / 2
        if (VDD_V - diode) / resistance > current_at(tmp_path / "diode", "XD", diode, 0.0, drain=diode):
            low = diode
        else:
            high = diode
    fingers = int(parameters("XS")["ng"]) // int(parameters("XD")["ng"])
    sink = fingers * (VDD_V - diode) / resistance

    vb = 0.1
    for _ in range(4):
        vb = VDD_V / 2 - (gate_for(tmp_path / "follower", "XF", sink, vb) - vb)

    assert sink == pytest.approx(full["sink_a"], rel=0.15)
    assert vb == pytest.approx(full["vb_v"], abs=0.010)
