import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kit import assert_ports_are_pins, kit_drc, load_generator, ngspice, region
from pelac import lvs
from pelac.devices import new_layout

ROOT = Path(__file__).resolve().parents[1]
CELL = "decoder"
SCHEMATIC = ROOT / "design" / "primitives" / f"{CELL}.spice"
BENCH = ROOT / "benches" / f"{CELL}.sp"
INPUTS = [f"D{k}" for k in range(6)]
OUTPUTS = ["Q0", "Q1", "Q2"] + [f"U{k}" for k in range(7)]
PORTS = INPUTS + OUTPUTS + ["VDD", "VSS"]
VDD_V = 1.2
FIGURES = ["low_max_mv", "high_min_pct", "rout_spread_pct", "rout_low_max_kohm", "rout_low_min_kohm",
           "rout_high_max_kohm", "rout_high_min_kohm"]
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}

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

    # inputs on the edge of the VSS rail, outputs on the edge of the VDD rail
    bottom, top = drawn.ports["VSS"].box.bottom, drawn.ports["VDD"].box.top
    assert [drawn.ports[name].box.bottom for name in INPUTS] == pytest.approx([bottom] * 6, abs=1e-6)
    assert [drawn.ports[name].box.top for name in OUTPUTS] == pytest.approx([top] * 10, abs=1e-6)


def test_seventy_own_devices_of_two_sizes(layout):
    drawing = db.Layout()
    drawing.read(str(layout))
    top = drawing.top_cell()
    gates = region(top, "GatPoly") & region(top, "Activ")
    assert gates.count() == 70
    assert (gates & region(top, "pSD") & region(top, "NWell")).count() == 35

    devices = re.findall(r"(?m)^X\w+ .* (sg13_lv_[np]mos) (.*)$", SCHEMATIC.read_text())
    assert len(devices) == 70
    assert {(model, sizes) for model, sizes in devices} == {
        ("sg13_lv_nmos", "w=0.5u l=0.13u ng=1"),
        ("sg13_lv_pmos", "w=1.3u l=0.13u ng=1"),
    }


def test_kit_lvs_matches(layout, tmp_path):
    assert lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run") == (CELL, True, "match")


# the output inverters behind the aoi21 and the oai21 drive each other's pins in this schematic
def test_kit_lvs_refuses_swapped_outputs(layout, tmp_path):
    head, body = SCHEMATIC.read_text().split(".subckt", 1)
    swapped = {"U2": "U4", "U4": "U2"}
    lines = [line if line.startswith(f" {CELL}") else re.sub(r"\bU[24]\b", lambda match: swapped[match.group()], line)
             for line in body.split("\n")]
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(head + ".subckt" + "\n".join(lines))
    assert schematic.read_text().count("XNU2 U4 U2B VSS") == 1
    result = lvs.run(CELL, layout, schematic, tmp_path / "run")
    assert result == (CELL, False, "mismatch (pin U2 is U4 in schematic, pin U4 is U2 in schematic)")


# ngspice

def expected(code):
    return [bool(code >> k & 1) for k in range(3)] + [code >> 3 > k for k in range(7)]


def test_schematic_truth_table_at_tt(tmp_path):
    lines = [f"{CELL} truth table, one copy for each code", ".lib cornerMOSlv.lib mos_tt",
             f".include {SCHEMATIC}", f"VDD vdd 0 {VDD_V}"]
    for code in range(64):
        inputs = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(6))
        outputs = " ".join(f"c{code}_{name.lower()}" for name in OUTPUTS)
        lines.append(f"x{code} {inputs} {outputs} vdd 0 {CELL}")
        lines += [f"C{code}_{name} c{code}_{name.lower()} 0 1p" for name in OUTPUTS]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "c{code}_{name.lower()} = $&v(c{code}_{name.lower()})"' for code in range(64) for name in OUTPUTS]
    lines += [".endc", ".end", ""]
    code, output = ngspice(tmp_path, "\n".join(lines))
    assert code == 0, output[-2000:]
    levels = {name: float(value) for name, value in re.findall(r"(?m)^(c\d+_[qu]\d) = (\S+)$", output)}
    assert len(levels) == 640
    for code in range(64):
        for name, high in zip(OUTPUTS, expected(code)):
            level = levels[f"c{code}_{name.lower()}"]
            assert level == pytest.approx(VDD_V if high else 0.0, abs=0.01 * VDD_V), (code, name, level)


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
    assert 0 <= found["low_max_mv"] < 1
    assert 99.9 < found["high_min_pct"] <= 100
    assert found["rout_spread_pct"] == pytest.approx(0.0, abs=0.01)

    # the pmos width puts the two states within 2 % of each other
    low, high = found["rout_low_max_kohm"], found["rout_high_max_kohm"]
    assert 1 < low < 2 and 1 < high < 2
    assert abs(high - low) / (high + low) < 0.01


# a behavioural stand-in: each output's low and high level in V and its resistance in ohms in each state,
# the bit that each Q line follows, the code over which each U line turns high, and the input threshold against VDD
IDEAL = [(0.0, VDD_V)] * 10
EQUAL = [(1000.0, 1000.0)] * 10


def standin(levels=IDEAL, resistances=EQUAL, bits=range(3), thresholds=range(7), input_threshold=0.5):
    lines = [f".subckt {CELL} {' '.join(PORTS)}"]
    for k in range(6):
        lines.append(f"BB{k} bit{k} VSS V = v(D{k},VSS) > {input_threshold}*v(VDD,VSS) ? 1 : 0")
    lines.append("BM msb VSS V = v(bit3,VSS) + 2*v(bit4,VSS) + 4*v(bit5,VSS)")
    states = [f"v(bit{bit},VSS) > 0.5" for bit in bits] + [f"v(msb,VSS) > {threshold} + 0.5" for threshold in thresholds]
    for name, (low, high), (r_low, r_high), state in zip(OUTPUTS, levels, resistances, states):
        lines.append(f"B{name} {name} VSS I = (v({name},VSS) - ({state} ? {high} : {low})) / ({state} ? {r_high} : {r_low})")
    lines.append(".ends")
    return "\n".join(lines)


def run_standin(tmp_path, **settings):
    code, output = ngspice(tmp_path, bench_deck(standin(**settings), models=False))
    assert code == 0, output[-2000:]
    return figures(output)


def test_bench_passes_an_ideal_standin(tmp_path):
    found = run_standin(tmp_path)
    assert found["low_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["high_min_pct"] == pytest.approx(100.0)
    assert found["rout_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert [found[name] for name in FIGURES[3:]] == pytest.approx([1.0] * 4)


# each case lies just past its row's limit
def test_bench_reads_a_low_level_past_its_limit(tmp_path):
    levels = list(IDEAL)
    levels[4] = (0.061, VDD_V)
    found = run_standin(tmp_path, levels=levels)
    assert found["low_max_mv"] == pytest.approx(61.0)
    assert found["low_max_mv"] > ROWS["decoder_low"]["max"]


def test_bench_reads_a_high_level_past_its_limit(tmp_path):
    levels = list(IDEAL)
    levels[8] = (0.0, 0.949 * VDD_V)
    found = run_standin(tmp_path, levels=levels)
    assert found["high_min_pct"] == pytest.approx(94.9)
    assert found["high_min_pct"] < ROWS["decoder_high"]["min"]


def test_bench_reads_a_resistance_spread_past_its_limit(tmp_path):
    resistances = list(EQUAL)
    resistances[2] = (1020.5, 1000.0)
    found = run_standin(tmp_path, resistances=resistances)
    assert found["rout_spread_pct"] == pytest.approx(100 * 20.5 / 1010.25)
    assert found["rout_spread_pct"] > ROWS["decoder_rout_spread"]["max"]


@pytest.mark.parametrize("first, last", [(0.010, 0.020), (0.020, 0.010)])
def test_bench_takes_the_highest_low(tmp_path, first, last):
    levels = list(IDEAL)
    levels[0], levels[9] = (first, VDD_V), (last, VDD_V)
    assert run_standin(tmp_path, levels=levels)["low_max_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("first, last", [(1.19, 1.14), (1.14, 1.19)])
def test_bench_takes_the_lowest_high(tmp_path, first, last):
    levels = list(IDEAL)
    levels[1], levels[7] = (0.0, first), (0.0, last)
    assert run_standin(tmp_path, levels=levels)["high_min_pct"] == pytest.approx(95.0)


# one state spreads by 1 %, the other by 0.5 %, with the larger line first or last
@pytest.mark.parametrize("wide_state", [0, 1])
@pytest.mark.parametrize("first, last", [(1000.0, 1010.0), (1010.0, 1000.0)])
def test_bench_takes_the_largest_resistance_spread(tmp_path, wide_state, first, last):
    resistances = [(1000.0, 1000.0)] * 10
    wide, narrow = [first, 1000.0, last], [1005.0, 1000.0, 1000.0]
    resistances[0], resistances[5], resistances[9] = [
        (wide[index], narrow[index]) if wide_state == 0 else (narrow[index], wide[index]) for index in range(3)]
    found = run_standin(tmp_path, resistances=resistances)
    assert found["rout_spread_pct"] == pytest.approx(100 * 10 / 1005)
    state, other = ("low", "high") if wide_state == 0 else ("high", "low")
    assert found[f"rout_{state}_max_kohm"] == pytest.approx(1.010)
    assert found[f"rout_{state}_min_kohm"] == pytest.approx(1.000)
    assert found[f"rout_{other}_max_kohm"] == pytest.approx(1.005)
    assert found[f"rout_{other}_min_kohm"] == pytest.approx(1.000)


# a line that turns high one code late or early, or a Q line on the wrong bit, reads as a full rail on the wrong side
@pytest.mark.parametrize("bits, thresholds, figure, value", [
    ([0, 1, 2], [0, 1, 2, 4, 4, 5, 6], "high_min_pct", 0.0),
    ([0, 1, 2], [0, 1, 2, 2, 4, 5, 6], "low_max_mv", 1000 * VDD_V),
    ([0, 2, 2], range(7), "high_min_pct", 0.0),
])
def test_bench_sees_a_wrong_code(tmp_path, bits, thresholds, figure, value):
    assert run_standin(tmp_path, bits=bits, thresholds=thresholds)[figure] == pytest.approx(value, abs=1e-6)


# an input threshold of 92 % of VDD reads every high input as low only on the rail 10 % below VDD
@pytest.mark.parametrize("input_threshold, high_min_pct", [(0.88, 100.0), (0.92, 0.0)])
def test_bench_drives_the_inputs_from_a_low_rail(tmp_path, input_threshold, high_min_pct):
    found = run_standin(tmp_path, input_threshold=input_threshold)
    assert found["high_min_pct"] == pytest.approx(high_min_pct, abs=1e-6)
    assert found["low_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_bench_fails_without_the_cell(tmp_path):
    code, output = ngspice(tmp_path, bench_deck("* no cell", models=False))
    assert code != 0
    assert "unknown subckt" in output
    assert not re.search(r"(?m)^\w+ = ", output)


def test_bench_fails_on_a_truncated_cell(tmp_path):
    text = SCHEMATIC.read_text()
    code, output = ngspice(tmp_path, bench_deck(text[: text.index(".ends")]))
    assert code != 0
    assert ".ends" in output
    assert not re.search(r"(?m)^\w+ = ", output)
