import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kit import assert_ports_are_pins, kit_drc, load_generator, region
from pelac import lvs
from pelac.devices import new_layout

ROOT = Path(__file__).resolve().parents[1]
CELL = "thermometer3"
SCHEMATIC = ROOT / "design" / "primitives" / f"{CELL}.spice"
BENCH = ROOT / "benches" / f"{CELL}.sp"
PORTS = ["D3", "D4", "D5", "U0", "U1", "U2", "U3", "U4", "U5", "U6", "VDD", "VSS"]
VDD_V = 1.2
FIGURES = ["thermo_low_max_mv", "thermo_high_min_pct"]

generator = load_generator(CELL)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    generator.main([str(folder)])
    return folder / f"{CELL}.gds"


# layout

def test_kit_drc_passes(layout, tmp_path):
    categories, violations, output = kit_drc(layout, CELL, tmp_path / "drc")
    assert {"NW.c", "NW.e", "pSD.b", "pSD.i", "pSD.j", "M1.b", "M2.b", "M2.c1", "M2.d", "M3.b", "M3.d", "V1.b", "V2.c1"} <= categories
    assert violations == {}
    assert "No DRC violations" in output


def test_ports_are_pins():
    cells = new_layout()
    drawn = generator.draw(cells)
    assert drawn.cell.name == CELL
    assert sorted(drawn.ports) == sorted(PORTS)
    assert {name: port.layer for name, port in drawn.ports.items()} == {name: "Metal1" if name in ("VDD", "VSS") else "Metal2" for name in PORTS}
    assert_ports_are_pins(drawn)


def test_forty_own_devices(layout):
    drawing = db.Layout()
    drawing.read(str(layout))
    top = drawing.top_cell()
    gates = region(top, "GatPoly") & region(top, "Activ")
    assert gates.count() == 40
    assert (gates & region(top, "pSD") & region(top, "NWell")).count() == 20
    assert len(re.findall(r"(?m)^X\w+ .* sg13_lv_[np]mos ", SCHEMATIC.read_text())) == 40


def test_kit_lvs_matches(layout, tmp_path):
    assert lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run") == (CELL, True, "match")


# the oai21 and the aoi21 drive each other's pins in this schematic
def test_kit_lvs_refuses_swapped_outputs(layout, tmp_path):
    head, body = SCHEMATIC.read_text().split(".subckt", 1)
    swapped = {"U2": "U4", "U4": "U2"}
    lines = [line if line.startswith(" thermometer3") else re.sub(r"\bU[24]\b", lambda match: swapped[match.group()], line)
             for line in body.split("\n")]
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(head + ".subckt" + "\n".join(lines))
    assert schematic.read_text().count("XN2C U4 D5B N2 VSS") == 1
    result = lvs.run(CELL, layout, schematic, tmp_path / "run")
    assert result == (CELL, False, "mismatch (pin U2 is U4 in schematic, pin U4 is U2 in schematic)")


# ngspice

def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    return run.returncode, run.stdout + run.stderr


def expected(code):
    return [code > k for k in range(7)]


def test_schematic_truth_table_at_tt(tmp_path):
    lines = ["thermometer3 truth table, one copy for each code", ".lib cornerMOSlv.lib mos_tt",
             f".include {SCHEMATIC}", f"VDD vdd 0 {VDD_V}"]
    for code in range(8):
        inputs = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(3))
        outputs = " ".join(f"u{code}_{k}" for k in range(7))
        lines.append(f"x{code} {inputs} {outputs} vdd 0 {CELL}")
        lines += [f"C{code}_{k} u{code}_{k} 0 1p" for k in range(7)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "u{code}_{k} = $&v(u{code}_{k})"' for code in range(8) for k in range(7)]
    lines += [".endc", ".end", ""]
    code, output = ngspice(tmp_path, "\n".join(lines))
    assert code == 0, output[-2000:]
    levels = {name: float(value) for name, value in re.findall(r"(?m)^(u\d_\d) = (\S+)$", output)}
    assert len(levels) == 56
    for code in range(8):
        for k, high in enumerate(expected(code)):
            level = levels[f"u{code}_{k}"]
            assert abs(level - (VDD_V if high else 0.0)) < 0.01 * VDD_V, (code, k, level)


# bench

def bench_deck(cell_text, models=True):
    title, rest = BENCH.read_text().split("\n", 1)
    header = [".lib cornerMOSlv.lib mos_tt"] if models else []
    return "\n".join([title, *header, f".param vdd={VDD_V}", cell_text, rest])


def figures(output):
    found = re.findall(r"(?m)^(\w+) = (\S+)$", output)
    assert [name for name, _ in found] == FIGURES
    return {name: float(value) for name, value in found}


def test_bench_on_the_schematic_at_tt(tmp_path):
    code, output = ngspice(tmp_path, bench_deck(f".include {SCHEMATIC}"))
    assert code == 0, output[-2000:]
    found = figures(output)
    assert 0 <= found["thermo_low_max_mv"] < 1
    assert 99.9 < found["thermo_high_min_pct"] <= 100


# a behavioural stand-in: each output's low and high level in V, and the code at which it turns high
def standin(levels, thresholds=range(7)):
    lines = [f".subckt {CELL} {' '.join(PORTS)}",
             "BC code VSS V = (v(D3,VSS) > v(VDD,VSS)/2 ? 1 : 0) + (v(D4,VSS) > v(VDD,VSS)/2 ? 2 : 0) + (v(D5,VSS) > v(VDD,VSS)/2 ? 4 : 0)",
             "RC code VSS 1meg"]
    for k, ((low, high), threshold) in enumerate(zip(levels, thresholds)):
        lines.append(f"B{k} U{k} VSS V = v(code,VSS) > {threshold} + 0.5 ? {high} : {low}")
    lines.append(".ends")
    return "\n".join(lines)


def run_standin(tmp_path, levels, thresholds=range(7)):
    code, output = ngspice(tmp_path, bench_deck(standin(levels, thresholds), models=False))
    assert code == 0, output[-2000:]
    return figures(output)


IDEAL = [(0.0, VDD_V)] * 7


@pytest.mark.parametrize("first, last", [(0.010, 0.020), (0.020, 0.010)])
def test_bench_takes_the_highest_low(tmp_path, first, last):
    levels = list(IDEAL)
    levels[0], levels[6] = (first, VDD_V), (last, VDD_V)
    assert run_standin(tmp_path, levels)["thermo_low_max_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("first, last", [(1.19, 1.14), (1.14, 1.19)])
def test_bench_takes_the_lowest_high(tmp_path, first, last):
    levels = list(IDEAL)
    levels[1], levels[5] = (0.0, first), (0.0, last)
    assert run_standin(tmp_path, levels)["thermo_high_min_pct"] == pytest.approx(95.0)


# an output that turns high one code late, or one code early, reads as a full rail on the wrong side
@pytest.mark.parametrize("thresholds, figure, value", [
    ([0, 1, 2, 4, 4, 5, 6], "thermo_high_min_pct", 0.0),
    ([0, 1, 2, 2, 4, 5, 6], "thermo_low_max_mv", 1000 * VDD_V),
])
def test_bench_sees_a_wrong_code(tmp_path, thresholds, figure, value):
    assert run_standin(tmp_path, IDEAL, thresholds)[figure] == pytest.approx(value)


def test_bench_fails_without_the_cell(tmp_path):
    code, output = ngspice(tmp_path, bench_deck("* no cell", models=False))
    assert code != 0
    assert "unknown subckt" in output
    assert not re.search(r"(?m)^thermo_\w+ = ", output)


def test_bench_fails_on_a_truncated_cell(tmp_path):
    text = SCHEMATIC.read_text()
    code, output = ngspice(tmp_path, bench_deck(text[: text.index(".ends")]))
    assert code != 0
    assert ".ends" in output
    assert not re.search(r"(?m)^thermo_\w+ = ", output)
