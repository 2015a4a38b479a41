import cmath
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pelac import sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "tank.py"
FIGURES = ["cmin_ff", "cmax_ff", "lsb_ff", "range_deg",
           "cmin_error_pct", "cmax_error_pct", "lsb_error_pct", "range_error_pct"]

spec = importlib.util.spec_from_file_location("tank_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def header(tmp_path, name):
    path = tmp_path / f"header_{name}.spice"
    path.write_text(os.path.expandvars((CASES / f"tank_header_{name}.spice").read_text()))
    return path


def run(tmp_path, netlist="cap_array6_standin.spice", header_path=None, corner="tt", temp="27",
        extra=("--array-off", "0"), env=None):
    header_path = header_path or header(tmp_path, "tt")
    command = [sys.executable, str(SCRIPT), "--netlist", str(CASES / netlist),
               "--header", str(header_path), "--dir", str(tmp_path / "run"),
               "--corner", corner, "--temp", temp, *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=env or dict(os.environ))


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert list(found) == FIGURES
    return {name: float(value) for name, value in found.items()}


def refused(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


# stand-in array

@pytest.mark.parametrize("name, corner, temp", [
    ("tt", "tt", "27"), ("ss", "ss", "125"), ("ff", "ff", "-40"), ("low_q", "ff", "125")])
def test_standin_within_ten_percent(tmp_path, name, corner, temp):
    found = figures(run(tmp_path, header_path=header(tmp_path, name), corner=corner, temp=temp))
    for figure in FIGURES[4:]:
        assert 0 <= found[figure] < 10, figure


def test_low_q_case_reaches_target(tmp_path):
    found = figures(run(tmp_path, header_path=header(tmp_path, "low_q"), corner="ff",
                        temp="125"))
    assert found["range_deg"] == pytest.approx(95, abs=0.5)


def test_switched_capacitance_by_hand(tmp_path):
    found = figures(run(tmp_path))
    assert found["cmax_ff"] - found["cmin_ff"] == pytest.approx(
        63 * (1.5 * 2.64**2 + 0.04 * 4 * 2.64), rel=1e-3)
    assert found["cmin_ff"] == pytest.approx(812.33, rel=1e-4)


def test_environment_as_signoff_sets_it(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "cap_array6_standin.spice"),
               SIGNOFF_HEADER=str(header(tmp_path, "ss")), SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_CORNER="ss", SIGNOFF_TEMP="125")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env=env)
    found = figures(result)
    assert found["lsb_ff"] == pytest.approx(1.1 * 1.5 * 2.64**2 + 0.04 * 4 * 2.64, rel=2e-3)
    assert (tmp_path / "run" / "tank.log").is_file()


def test_pins_in_another_order(tmp_path):
    reordered = figures(run(tmp_path, netlist="cap_array6_reordered.spice"))
    assert reordered["lsb_error_pct"] < 0.1


# missing and garbled inputs

def test_missing_netlist(tmp_path):
    refused(run(tmp_path, netlist="cap_array6_none.spice"), "is missing")


@pytest.mark.parametrize("netlist, words", [
    ("cap_array6_truncated.spice", "ngspice"),
    ("cap_array6_pins.spice", "expected B D T0 T1 T2 T3 T4 T5"),
    ("tank_header_tt.spice", "no subcircuit cap_array6"),
])
def test_garbled_netlist(tmp_path, netlist, words):
    refused(run(tmp_path, netlist=netlist), words)


def test_ngspice_error_in_netlist(tmp_path):
    refused(run(tmp_path, netlist="cap_array6_unknown_device.spice"), "ngspice")


def test_ngspice_error_after_which_it_exits_zero(tmp_path):
    refused(run(tmp_path, header_path=header(tmp_path, "control_error")), "nosuchvector")


def test_missing_header(tmp_path):
    refused(run(tmp_path, header_path=tmp_path / "none.spice"), "header")


def test_missing_ngspice(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    refused(run(tmp_path, env=env), "ngspice did not run")


def test_missing_environment(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                            text=True, env=env)
    refused(result, "SIGNOFF_NETLIST")


# corners

@pytest.mark.parametrize("corner, factor", [("tt", 1.0), ("ss", 1.1), ("ff", 0.9)])
def test_cap_factor_from_limits(corner, factor):
    assert bench.cap_factor(corner) == factor


def test_unknown_corner(tmp_path):
    refused(run(tmp_path, corner="nocorner"), "corner 'nocorner' is not in")


@pytest.mark.parametrize("limits, words", [
    ("tank_limits_badcap.toml", "cap = 'mid'"),
    ("tank_limits_garbled.toml", "cannot read corners"),
    ("tank_limits_none.toml", "cannot read corners"),
])
def test_bad_limits(tmp_path, limits, words):
    refused(run(tmp_path, extra=["--limits", str(CASES / limits)]), words)


@pytest.mark.parametrize("temp, passes", [("27.25", True), ("27.28", False),
                                          ("26.75", True), ("26.72", False)])
def test_header_temperature_against_corner(tmp_path, temp, passes):
    result = run(tmp_path, temp=temp)
    if passes:
        figures(result)
    else:
        refused(result, "expected at the corner's temperature")


def test_temperature_not_a_number(tmp_path):
    refused(run(tmp_path, temp="hot"), "SIGNOFF_TEMP")


# phase range across the cut at 180 deg

@pytest.mark.parametrize("first, second", [(170, -170), (-170, 170)])
def test_range_across_cut(first, second):
    tank = sizing.size_tank()
    values = {}
    for code, angle in zip(bench.CODES, (first, second)):
        voltage = cmath.rect(1.0, cmath.pi * angle / 180)
        inductor = voltage / complex(2.0, 20.0)
        shunt = voltage / 2000
        for name, value in (("v", voltage), ("l", inductor), ("h", shunt)):
            values[f"r{name}{code}"] = value.real
            values[f"i{name}{code}"] = value.imag
    assert bench.measure(values, tank, 2.0)["range_deg"] == pytest.approx(20, abs=1e-9)
