import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# carry_steps holds a study module too
sys.path.insert(0, str(ROOT / "studies"))

from core_open_loop import study
from pelac import sizing, waveform

OMEGA = 2 * math.pi * study.FREQUENCY
# on the sampling grid at 2.4 and 4.8 GHz
TIME = np.arange(round(62e-9 * study.FREQUENCY * 128)) * study.PERIOD / 128
QUIET = {"v(tail)": np.full(TIME.shape, 0.37), "v(x1.ga)": np.full(TIME.shape, 0.9),
         "v(x1.gb)": np.full(TIME.shape, 0.9)}
SCHEMATIC_PAIR = [("x1.xm1", 1, "OUTN"), ("x1.xm2", 1, "OUTP")]
FIGURES = "impedance_ohm = 2.031000e+02\nimpedance_deg = 4.500000e+00\n"


def tone(amplitude, degrees, harmonic=1):
    return amplitude * np.cos(harmonic * OMEGA * TIME + math.radians(degrees))


def differential(peak_to_peak, degrees):
    return {"v(outp)": tone(peak_to_peak / 4, degrees), "v(outn)": -tone(peak_to_peak / 4, degrees)}


def inputs(degrees):
    return {"v(inp)": tone(study.INPUT_PEAK, degrees), "v(inn)": -tone(study.INPUT_PEAK, degrees)}


def bench(folder, pair=SCHEMATIC_PAIR, name=study.REFERENCE):
    design = ROOT / "design"
    return study.Worker("schematic", name, folder, design / "phase_shifter" / "core.spice",
                        design / "primitives" / "inductor3_full.spice", design / "phase_shifter" / "pa_driver.spice",
                        {}, ["x1.ga", "x1.gb"], pair)


def write_wave(folder, vectors):
    names = ["time", *vectors]
    table = np.column_stack([TIME, *vectors.values()])
    np.savetxt(folder / "wave.txt", table, fmt="%.15e", header=" ".join(names), comments="")


@pytest.mark.parametrize("code, expected", [
    (0, [0, 0, 0, 0, 0, 0, 0, 0, 0, 0]),
    (1, [1, 0, 0, 0, 0, 0, 0, 0, 0, 0]),
    (7, [1, 1, 1, 0, 0, 0, 0, 0, 0, 0]),
    (8, [0, 0, 0, 1, 0, 0, 0, 0, 0, 0]),
    (31, [1, 1, 1, 1, 1, 1, 0, 0, 0, 0]),
    (32, [0, 0, 0, 1, 1, 1, 1, 0, 0, 0]),
    (46, [0, 1, 1, 1, 1, 1, 1, 1, 0, 0]),
    (63, [1, 1, 1, 1, 1, 1, 1, 1, 1, 1]),
])
def test_line_levels(code, expected):
    assert study.levels(code) == expected


@pytest.mark.parametrize("code", [-1, 64])
def test_line_levels_outside_the_codes(code):
    with pytest.raises(study.StudyError, match="outside"):
        study.levels(code)


def test_deck_sets_the_lines_of_a_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = study.deck(bench(tmp_path), 31, 1e-3, study.SEARCH_STOP, False)
    high = ["Vd0 d0 0 1.2", "Vd1 d1 0 1.2", "Vd2 d2 0 1.2", "Vu0 u0 0 1.2", "Vu1 u1 0 1.2", "Vu2 u2 0 1.2"]
    low = ["Vu3 u3 0 0", "Vu4 u4 0 0", "Vu5 u5 0 0", "Vu6 u6 0 0"]
    assert set(high + low) <= set(lines)
    assert "X1 inp inn outp outn tail d0 d1 d2 u0 u1 u2 u3 u4 u5 u6 vdd 0 core" in lines
    assert "IT tail 0 dc 1.000000e-03" in lines
    assert not [line for line in lines if line.startswith("RLOAD")]


def test_deck_holds_the_detector_load_at_load_points(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = study.deck(bench(tmp_path, name=f"{study.REFERENCE}_load"), 0, 1e-3, study.SEARCH_STOP, False)
    assert "RLOAD outp outn 4000" in lines


def test_fundamental_amplitude_and_phase():
    # unequal outputs, offset levels
    vectors = {"time": TIME, "v(outp)": 0.9 + tone(0.25, 95.0), "v(outn)": 0.85 - tone(0.15, 95.0), **inputs(25.0)}
    amplitude, phase = study.fundamental(vectors, study.MEASURED_WINDOW)
    assert amplitude == pytest.approx(0.8, rel=1e-6)
    assert phase == pytest.approx(70.0, abs=1e-6)


def test_fundamental_phase_sign_and_wrap():
    lagging = {"time": TIME, **differential(0.8, -45.0), **inputs(25.0)}
    assert study.fundamental(lagging, study.MEASURED_WINDOW)[1] == pytest.approx(-70.0, abs=1e-6)
    beyond = {"time": TIME, **differential(0.8, 125.0), **inputs(-75.0)}
    assert study.fundamental(beyond, study.MEASURED_WINDOW)[1] == pytest.approx(-160.0, abs=1e-6)


def test_fundamental_reads_its_window_only():
    start_up = np.where(TIME < 30e-9, 0.25, 1.0)
    vectors = {"time": TIME, "v(outp)": start_up * tone(0.3, 10.0), "v(outn)": -start_up * tone(0.3, 10.0),
               **inputs(0.0)}
    assert study.fundamental(vectors, study.SEARCH_WINDOW)[0] == pytest.approx(1.2, rel=1e-6)
    assert study.fundamental(vectors, (10e-9, 20e-9))[0] == pytest.approx(0.3, rel=1e-6)


def test_mean_phase_across_the_wrap():
    assert study.mean_phase(np.array([179.0, -179.0, 179.5, -179.5])) == pytest.approx(180.0)
    assert study.mean_phase(np.array([-170.0, -172.0])) == pytest.approx(-171.0)


def test_window_mean_over_whole_periods():
    values = 0.37 + tone(0.1, 30.0) + tone(0.05, 0.0, 2)
    assert study.window_mean(TIME, values, study.MEASURED_WINDOW) == pytest.approx(0.37, rel=1e-9)


def core_waves(carried=1e-3, amplitude=None):
    amplitude = np.full(TIME.shape, 0.8) if amplitude is None else amplitude
    # 0.7 mA drive, 20 degrees behind
    drive = tone(0.7e-3, 85.0)
    pulses = tone(0.3e-3, 10.0, 2)
    odd = tone(0.1e-3, 0.0, 3)
    second = tone(6e-3, 40.0, 2)
    vectors = {"v(outp)": 0.9 + amplitude / 4 * np.cos(OMEGA * TIME + math.radians(105.0)) + second,
               "v(outn)": 0.9 - amplitude / 4 * np.cos(OMEGA * TIME + math.radians(105.0)) + second,
               **inputs(30.0),
               "v(tail)": 0.37 + tone(0.05, 0.0, 2),
               "v(x1.ga)": 0.9 + tone(0.3, 30.0), "v(x1.gb)": 0.91 - tone(0.3, 30.0),
               "@n.x1.xm1.nsg13_lv_nmos[ids]": 0.6 * carried + drive + pulses + odd,
               "@n.x1.xm2.nsg13_lv_nmos[ids]": 0.4 * carried - drive + pulses - odd}
    return vectors


def fake_run(vectors, calls):
    def run(work, code, current, stop, impedance=False):
        calls.append((code, current, stop, impedance))
        write_wave(work.folder, vectors)
        return FIGURES
    return run


def test_measured_run_figures(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "run", fake_run(core_waves(), calls))
    found = study.measure(bench(tmp_path), 12, 1e-3)
    assert calls == [(12, 1e-3, study.MEASURED_STOP, True)]
    assert found["amplitude_pp_v"] == pytest.approx(0.8, rel=1e-6)
    assert found["phase_deg"] == pytest.approx(75.0, abs=1e-6)
    assert found["drive_a"] == pytest.approx(0.7e-3, rel=1e-6)
    assert found["impedance_ohm"] == pytest.approx(0.4 / 0.7e-3, rel=1e-6)
    assert found["impedance_deg"] == pytest.approx(20.0, abs=1e-6)
    assert found["efficiency"] == pytest.approx(0.7, rel=1e-6)
    assert found["common_mode_2f_v"] == pytest.approx(6e-3, rel=1e-6)
    assert found["tail_v"] == pytest.approx(0.37, rel=1e-9)
    assert found["gate_v"] == pytest.approx(0.905, rel=1e-9)
    assert found["ac_impedance_ohm"] == 203.1
    assert found["ac_impedance_deg"] == 4.5
    assert abs(found["drift_amplitude"]) < 1e-9
    assert abs(found["drift_phase_deg"]) < 1e-6


def test_common_mode_of_a_differential_second_harmonic_is_zero(tmp_path, monkeypatch):
    vectors = core_waves()
    vectors["v(outp)"] = vectors["v(outp)"] - tone(6e-3, 40.0, 2) + tone(4e-3, 0.0, 2)
    vectors["v(outn)"] = vectors["v(outn)"] - tone(6e-3, 40.0, 2) - tone(4e-3, 0.0, 2)
    monkeypatch.setattr(study, "run", fake_run(vectors, []))
    assert study.measure(bench(tmp_path), 0, 1e-3)["common_mode_2f_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("carried", [0.981e-3, 1.019e-3])
def test_pair_check_just_inside(tmp_path, monkeypatch, carried):
    monkeypatch.setattr(study, "run", fake_run(core_waves(carried=carried), []))
    assert study.measure(bench(tmp_path), 0, 1e-3)["current_a"] == 1e-3


@pytest.mark.parametrize("carried", [0.979e-3, 1.021e-3])
def test_pair_check_just_outside(tmp_path, monkeypatch, carried):
    monkeypatch.setattr(study, "run", fake_run(core_waves(carried=carried), []))
    with pytest.raises(study.StudyError, match="channels carry"):
        study.measure(bench(tmp_path), 0, 1e-3)


def test_device_drawn_from_tail_counts_as_one_drawn_to_it(tmp_path):
    # the kit's PSP reads ids positive either way round
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core INP INN OUTP OUTN TAIL VDD VSS\n"
                       "X1 OUTN GA TAIL VSS sg13_lv_nmos w=5e-06 l=1.3e-07 m=16\n"
                       "X2 TAIL GB OUTP VSS sg13_lv_nmos w=5e-06 l=1.3e-07 m=16\n"
                       ".ends core\n")
    assert study.pair_devices("extracted", netlist) == [("x1.x1", 1, "OUTN"), ("x1.x2", 1, "OUTP")]


def test_pair_devices_of_an_extraction(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join([
        ".subckt core INP INN OUTP OUTN TAIL D0 D1 D2 U0 U1 U2 U3 U4 U5 U6 VDD VSS",
        "X14 TAIL VSS TAIL VSS sg13_lv_nmos w=5e-06 l=1.3e-07 m=4",
        "X15 OUTN GA TAIL VSS sg13_lv_nmos w=5e-06 l=1.3e-07",
        "+ m=16",
        "X16 OUTP GB TAIL VSS sg13_lv_nmos w=5e-06 l=1.3e-07 m=16",
        "X17 OUTP VDD OUTN VSS sg13_lv_nmos w=5e-06 l=1.3e-07",
        ".ends core", ""]))
    assert study.pair_devices("extracted", netlist) == [("x1.x15", 1, "OUTN"), ("x1.x16", 1, "OUTP")]
    netlist.write_text(netlist.read_text().replace("X16 OUTP GB TAIL", "X16 OUTP GB VSS"))
    with pytest.raises(study.StudyError, match="no pair devices"):
        study.pair_devices("extracted", netlist)


def test_pair_current_needs_every_channel():
    with pytest.raises(study.StudyError, match="holds no"):
        study.pair_current(bench(Path(".")), {"@n.x1.xm1.nsg13_lv_nmos[ids]": np.array([3.0])})


def test_measured_run_off_the_swing(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run", fake_run(core_waves(amplitude=np.full(TIME.shape, 0.81)), []))
    with pytest.raises(study.StudyError, match="measured run reads"):
        study.measure(bench(tmp_path), 0, 1e-3)


def test_measured_run_not_settled(tmp_path, monkeypatch):
    growing = np.where(TIME < study.MEASURED_WINDOW[0], 0.79, 0.8)
    monkeypatch.setattr(study, "run", fake_run(core_waves(amplitude=growing), []))
    with pytest.raises(study.StudyError, match="not settled"):
        study.measure(bench(tmp_path), 0, 1e-3)


def test_next_current_in_proportion():
    assert study.next_current([[1e-3, 0.4]]) == pytest.approx(2e-3)
    assert study.next_current([[2e-3, 1.0]]) == pytest.approx(1.6e-3)


def test_next_current_by_secant():
    # a slope of 300 V/A
    assert study.next_current([[5e-3, 0.1], [1e-3, 0.4], [2e-3, 0.7]]) == pytest.approx(2e-3 + 0.1 / 300)


def test_next_current_keeps_proportion_when_the_secant_is_wrong():
    # swing falls with current
    assert study.next_current([[1e-3, 0.7], [2e-3, 0.6]]) == pytest.approx(2e-3 * 0.8 / 0.6)
    # secant beyond twice the guess
    assert study.next_current([[1e-3, 0.5], [1.1e-3, 0.501]]) == pytest.approx(1.1e-3 * 0.8 / 0.501)


def test_next_current_within_its_range():
    assert study.next_current([[8e-3, 0.5]]) == study.CURRENT_RANGE[1]
    assert study.next_current([[0.06e-3, 2.0]]) == study.CURRENT_RANGE[0]


def swing_run(swing, calls):
    def run(work, code, current, stop, impedance=False):
        calls.append(current)
        write_wave(work.folder, {**differential(swing(current), 60.0), **inputs(0.0), **QUIET})
        return ""
    return run


def saturating(current):
    return 0.9 * math.tanh(current / 1e-3)


def test_search_converges(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "run", swing_run(saturating, calls))
    current, history = study.search(bench(tmp_path), 5, 1e-3)
    assert abs(saturating(current) / study.TARGET_PP - 1) <= study.SEARCH_TOLERANCE
    assert calls[0] == 1e-3
    assert current == calls[-1]
    assert len(calls) < study.SEARCH_RUNS
    assert [entry[0] for entry in history] == calls
    assert [entry[1] for entry in history] == pytest.approx([saturating(value) for value in calls], rel=1e-6)


def test_search_within_tolerance_at_its_guess(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "run", swing_run(lambda current: 0.802, calls))
    assert study.search(bench(tmp_path), 0, 1.5e-3)[0] == 1.5e-3
    assert calls == [1.5e-3]


def test_search_raises_at_the_upper_bound(tmp_path, monkeypatch):
    calls = []
    # saturates under the target
    monkeypatch.setattr(study, "run", swing_run(lambda current: 0.5 + 10 * current, calls))
    with pytest.raises(study.StudyError, match="no tail current"):
        study.search(bench(tmp_path), 0, 1e-3)
    assert len(calls) == study.SEARCH_RUNS
    assert calls[-1] == study.CURRENT_RANGE[1]


def test_search_raises_at_the_lower_bound(tmp_path, monkeypatch):
    calls = []
    # feedthrough over the target
    monkeypatch.setattr(study, "run", swing_run(lambda current: 1.6 + 10 * current, calls))
    with pytest.raises(study.StudyError, match="no tail current"):
        study.search(bench(tmp_path), 0, 1e-3)
    assert len(calls) == study.SEARCH_RUNS
    assert calls[-1] == study.CURRENT_RANGE[0]


def angles(before, after, code=20):
    return ([before + 2.0 * (code - index) for index in range(code + 1)]
            + [after - 2.0 * (index - code - 1) for index in range(code + 1, 64)])


def test_resonant_code_between_unequal_angles():
    assert study.resonant_code(angles(3.0, -1.0)) == pytest.approx(20.75)
    assert study.resonant_code(angles(1.0, -3.0)) == pytest.approx(20.25)


def test_resonant_code_only_downwards():
    assert study.resonant_code(angles(3.0, -1.0)[::-1]) is None
    assert study.resonant_code([5.0] * 64) is None


def test_read_figures():
    assert study.read_figures(FIGURES, ["impedance_ohm", "impedance_deg"], "run.log") == {
        "impedance_ohm": 203.1, "impedance_deg": 4.5}


@pytest.mark.parametrize("text, message", [
    ("impedance_ohm = 2.03.1e+02\nimpedance_deg = 4.5\n", "cannot read"),
    ("impedance_ohm = nan\nimpedance_deg = 4.5\n", "not finite"),
    (FIGURES + "impedance_deg = 4.6\n", "printed twice"),
    ("impedance_ohm = 2.031000e+02\n", "prints no impedance_deg"),
    ("impedance_ohm = 2.031000e+02 4.5\nimpedance_deg = 4.5\n", "prints no impedance_ohm"),
])
def test_read_figures_refuses(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_figures(text, ["impedance_ohm", "impedance_deg"], "run.log")


def test_low_q_spiral(tmp_path):
    source = tmp_path / "inductor3.spice"
    source.write_text((ROOT / "design" / "primitives" / "inductor3_full.spice").read_text())
    original = source.read_text().splitlines()
    copied = study.low_q_spiral(source, tmp_path).read_text().splitlines()
    assert copied[0].startswith("*")
    assert len(copied) == len(original) + 1
    scaled = 0
    for before, after in zip(original, copied[1:]):
        if before.startswith("R"):
            old, new = before.split(), after.split()
            assert new[:3] == old[:3] and new[4:] == old[4:]
            assert float(new[3]) == pytest.approx(1.3 * float(old[3]), rel=1e-7)
            scaled += 1
        else:
            assert after == before
    assert scaled == 3
    assert any(line.startswith("L1 ") for line in copied)
    assert any(line.startswith("K12 ") for line in copied)
    assert any(line.startswith("C4 ") for line in copied)


def test_low_q_spiral_needs_three_resistors(tmp_path):
    source = tmp_path / "inductor3.spice"
    lines = (ROOT / "design" / "primitives" / "inductor3_full.spice").read_text().splitlines()
    source.write_text("\n".join(line for line in lines if not line.startswith("R3")) + "\n")
    with pytest.raises(study.StudyError, match="2 resistors"):
        study.low_q_spiral(source, tmp_path)


def entry(code, phase, current, impedance_deg):
    return {"code": code, "phase_deg": phase, "current_a": current, "common_mode_2f_v": 1e-3 * (64 - code),
            "impedance_ohm": 200.0 + code, "impedance_deg": impedance_deg, "tail_v": 0.3, "gate_v": 0.9,
            "efficiency": 0.7}


def test_summary_phase_relative_to_code_zero():
    # ngspice wraps the last codes
    codes = [entry(code, float(waveform.wrap(-150.0 - 120.0 * code / 63)), 1e-3 + 1e-5 * abs(code - 40) ** 1.5,
                   20.0 - 0.5 * code) for code in study.CODES]
    found = study.summary({"codes": codes})
    assert found["code63_deg"] == pytest.approx(90.0)
    assert found["relative_deg"][63] == pytest.approx(-120.0)
    assert found["range_deg"] == pytest.approx(120.0)
    assert (found["worst"], found["least"]) == (0, 40)
    assert found["impedance_ohm"] == 200.0
    assert found["peak_ohm"] == 263.0
    assert found["resonant_code"] == pytest.approx(40.0)
    assert found["common0_v"] == pytest.approx(64e-3)


def test_model_against_sizing_at_a_point():
    tank = sizing.size_tank(array_off=sizing.SWITCHED_OFF_F)
    loaded = study.point("low_q_wcs_load")
    assert study.model_tank(loaded).shunt == tank.shunt == 4000.0
    assert study.model_current(loaded, 63) == pytest.approx(
        sizing.tail_current(tank, 63, peak=0.4, temperature=125.0, cap_factor=1.1, resistance_factor=1.3))
    unloaded = study.point("ss_125_108")
    assert math.isinf(study.model_tank(unloaded).shunt)
    assert study.model_summary(unloaded)["range_deg"] == pytest.approx(sizing.phase_range(
        study.model_tank(unloaded), temperature=125.0, cap_factor=1.1, resistance_factor=1.0))
