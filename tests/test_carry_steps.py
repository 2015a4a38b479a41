import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "carry_steps"))

import study
import table


def quasi_data(reading):
    time = np.linspace(0, 200e-9, len(reading))
    lsb = 10.0
    trace = [[t, 100.0 + value * lsb, 1e-3 * (1 + value / 100)] for t, value in zip(time, reading)]
    static = {"0": [100.0], "63": [100.0 + 63 * lsb], "31": [100.0 + 31 * lsb], "32": [100.0 + 32 * lsb]}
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
    rows = [("unary", "tt", 31, 32, {"phase_above_deg": 1.0, "phase_below_deg": 22.8}),
            ("unary", "ff", 31, 32, {"phase_above_deg": 20.4, "phase_below_deg": 0.0}),
            ("binary", "ff", 31, 32, {"phase_above_deg": 0.0, "phase_below_deg": 73.9})][::order]
    assert table.worst(rows, "unary")[0] == "tt"
    assert table.worst(rows, "binary")[0] == "ff"
    with pytest.raises(study.StudyError):
        table.worst(rows, "unary_vb")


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
