import math
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "carry_steps"))

import study
import table


def quasi_data(reading, conductance=None):
    time = np.linspace(0, 200e-9, len(reading))
    lsb = 10.0
    conductance = conductance or [1.0] * len(reading)
    trace = [[t, 100.0 + value * lsb, g] for t, value, g in zip(time, reading, conductance)]
    static = {str(code): [100.0 + code * lsb, 1.0] for code in (0, 31, 32, 63)}
    return {"static": static, "traces": {"31_32": trace}}


def test_quasi_excursion_above_the_span():
    figures = table.quasi_figures(quasi_data([31, 33, 38.5, 33, 32]), 31, 32)
    assert figures["above_lsb"] == pytest.approx(6.5)
    assert figures["below_lsb"] == 0
    assert figures["lsb_ff"] == pytest.approx(10.0)


def test_quasi_excursion_below_the_span():
    figures = table.quasi_figures(quasi_data([31, 29, 27.2, 30, 32]), 31, 32)
    assert figures["below_lsb"] == pytest.approx(3.8)
    assert figures["above_lsb"] == 0


def test_quasi_time_only_past_the_threshold():
    # half an LSB over the span for exactly one of four steps of 50 ns, linear between points
    figures = table.quasi_figures(quasi_data([31, 32, 33, 32, 32]), 31, 32)
    assert figures["above_ns"] == pytest.approx(50.0)
    just_under = table.quasi_figures(quasi_data([31, 32, 32.49, 32, 32]), 31, 32)
    assert just_under["above_ns"] == 0


def test_tank_phase_against_a_hand_calculation():
    # a side: 3.75 nH with 7.07 ohm, 2 kohm, and the fixed capacitance plus the array's
    omega = 2 * math.pi * 2.4e9
    series = complex(omega * 3.75e-9 / 8, omega * 3.75e-9)
    for capacitance_ff, conductance_ms in [(500.0, 0.0), (700.0, 1.5)]:
        admittance = (1 / series + 1 / 2000 + 1j * omega * (study.FIXED_F + capacitance_ff * 1e-15)
                      + conductance_ms * 1e-3)
        expected = -math.degrees(math.atan2(admittance.imag, admittance.real))
        assert table.tank_phase(capacitance_ff, conductance_ms, 27.0) == pytest.approx(expected, abs=1e-9)


def test_tank_phase_senses():
    # tuned where the susceptance vanishes: more capacitance lowers the phase, loss pulls it to 0
    omega = 2 * math.pi * 2.4e9
    series = complex(omega * 3.75e-9 / 8, omega * 3.75e-9)
    tuned = ((1 / series).imag * -1 / omega - study.FIXED_F) * 1e15
    assert table.tank_phase(tuned, 0.0, 27.0) == pytest.approx(0.0, abs=1e-9)
    assert table.tank_phase(tuned + 20, 0.0, 27.0) < table.tank_phase(tuned, 0.0, 27.0)
    above = table.tank_phase(tuned - 50, 0.0, 27.0)
    assert 0 < table.tank_phase(tuned - 50, 2.0, 27.0) < above
    # the spiral's resistance rises with temperature, which also lowers the tank's Q
    assert table.tank_phase(tuned - 50, 0.0, 125.0) < above


def test_loss_alone_is_split_from_the_capacitance():
    # a capacitance peak with a flat loss moves the phase through the capacitance only
    figures = table.quasi_figures(quasi_data([31, 36, 38, 33, 32]), 31, 32)
    assert figures["quasi_phase_deg"] > 1
    assert figures["loss_phase_deg"] == pytest.approx(0.0, abs=1e-12)
    # a loss peak inside the span turns the phase by itself
    figures = table.quasi_figures(quasi_data([31, 31.5, 31.5, 32, 32], [1.0, 3.0, 4.0, 1.0, 1.0]), 31, 32)
    assert figures["loss_phase_deg"] > 0.5
    assert figures["loss_phase_deg"] == pytest.approx(figures["quasi_phase_deg"], rel=1e-9)


@pytest.mark.parametrize("above, below", [(8.0, 2.0), (2.0, 8.0)])
def test_share_against_the_larger_excursion(above, below):
    figures = {"phase_above_deg": above, "phase_below_deg": below, "loss_phase_deg": 6.0}
    assert table.share(figures) == pytest.approx(75.0)


def test_share_of_no_excursion_is_zero():
    assert table.share({"phase_above_deg": 0.0, "phase_below_deg": 0.0, "loss_phase_deg": 0.0}) == 0


def tank_run(phases, settled, amplitude):
    return {"start_s": list(np.arange(len(phases)) * 1e-9), "phase_deg": phases,
            "settled_phase_deg": settled, "amplitude_v": amplitude, "settled_amplitude_v": amplitude[0],
            "end_phase_deg": phases[-1], "drift_deg": 0.0, "wall_s": 10.0, "simulated_us": 1.0}


def test_tank_phase_across_180_degrees():
    # from 178 to -178 degrees is a step of 4, and a dip to 170 is 8 below the span
    run = tank_run([178.0, 170.0, -179.0, -178.0], 178.0, [0.2, 0.15, 0.2, 0.2])
    back = tank_run([-178.0, -178.0], -178.0, [0.2, 0.2])
    figures = table.tank_figures(run, back)
    assert figures["lsb_deg"] == pytest.approx(4.0)
    assert figures["phase_below_deg"] == pytest.approx(8.0)
    assert figures["phase_above_deg"] == 0
    assert figures["amplitude_below_pct"] == pytest.approx(25.0)
    assert figures["cost_s_per_us"] == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [("unary", "tt_m40_108", 31, 32, {"phase_above_deg": 1.0, "phase_below_deg": 22.8}),
            ("unary", "ff_125_132", 31, 32, {"phase_above_deg": 20.4, "phase_below_deg": 0.0}),
            ("unary", "ff_125_132", 47, 48, {"phase_above_deg": 20.5, "phase_below_deg": 0.0}),
            ("unary_track", "ff_125_132", 31, 32, {"phase_above_deg": 0.0, "phase_below_deg": 7.9})][::order]
    assert table.worst(rows, "unary")[1] == "tt_m40_108"
    assert table.worst(rows, "unary", "ff_125_132")[2] == 47
    assert table.worst(rows, "unary_track")[1] == "ff_125_132"
    with pytest.raises(study.StudyError):
        table.worst(rows, "unary_vb")
    with pytest.raises(study.StudyError):
        table.worst(rows, "unary_track", "tt_m40_108")


def test_corner_points_follow_the_rows():
    points = study.corners()
    assert len(points) == 12
    assert points["ss_m40_108"] == {"name": "ss", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs",
                                    "cap": "wcs", "params": points["ss_m40_108"]["params"]}
    assert study.point(study.HAND_SET)["vdd"] == 1.2
    with pytest.raises(study.StudyError, match="not a corner point"):
        study.point("tt_27_108")


def test_rows_without_the_points_fail(tmp_path, monkeypatch):
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "lsb_step_phase"\nfigure = "step.x"\nmax = 5\n')
    monkeypatch.setattr(study, "ROWS", rows)
    with pytest.raises(study.StudyError, match="lsb_step_phase"):
        study.corners()


def test_tank_arguments_split_at_underscores(monkeypatch):
    seen = []
    monkeypatch.setattr(study, "prepare", lambda cure: None)
    monkeypatch.setattr(study, "read_run", lambda *arguments, **keywords: seen.append("read") or {"drive_a": 1e-3})
    monkeypatch.setattr(study, "run", lambda name, deck: (_ for _ in ()).throw(study.StudyError(name)))
    with pytest.raises(study.StudyError, match="tank_unary_ss_m40_108_31_32"):
        study.tank("unary", "ss", "m40", "108", "31", "32")
    with pytest.raises(study.StudyError, match="two codes"):
        study.tank("unary", "31", "32")


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read_json(tmp_path / "quasi.json")
    (tmp_path / "quasi.json").write_text('{"static": ')
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.read_json(tmp_path / "quasi.json")
    (tmp_path / "quasi.json").write_text(json.dumps({"inputs": {"array": "0"}}))
    with pytest.raises(study.StudyError, match="another version"):
        study.read_run(tmp_path / "quasi.json", "unary")


@pytest.mark.parametrize("text, message", [
    ("vb_ratio = 0.11\n", "prints no"),
    ("vb_ratio = 0.1a\n", "cannot read"),
    ("vb_ratio = nan\n", "vb_ratio"),
    ("vb_ratio = 0.11\nvb_ratio = 0.12\n", "twice"),
])
def test_bad_figures_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_figures(log, ["vb_ratio", "lsb"] if message == "prints no" else ["vb_ratio"])
