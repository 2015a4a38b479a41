import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import switched_array_post as post


def test_reads_the_figures():
    values = post.read(CASES / "switched_array_run.txt")
    assert values == {"lsb_ff": pytest.approx(11.72221), "ramp_ns": pytest.approx(450.3675)}


def test_sized_ramp_against_hand_calculation():
    # ln 9 x 260 ohm x 800 squares x (24.115 um cap_cmim + 40 um of gate + 50 fF of wiring)
    mim = 1.5 * 24.115**2 + 0.04 * 4 * 24.115
    hand = math.log(9) * 260 * 800 * (mim + 1.46 * 40 + 50) * 1e-15 * 1e9
    assert post.sized()["ramp_ns"] == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(450.0, abs=0.1)


def test_errors_in_both_orders():
    low = post.errors({"lsb_ff": 10.0, "ramp_ns": 400.0}, {"lsb_ff": 11.0, "ramp_ns": 440.0})
    high = post.errors({"lsb_ff": 11.0, "ramp_ns": 440.0}, {"lsb_ff": 10.0, "ramp_ns": 400.0})
    assert low == {"sizing_lsb_err_pct": pytest.approx(10.0), "sizing_ramp_err_pct": pytest.approx(10.0)}
    assert high["sizing_lsb_err_pct"] == pytest.approx(100 / 11)
    assert high["sizing_ramp_err_pct"] == pytest.approx(100 / 11)


@pytest.mark.parametrize("name, text", [
    ("garbled", None),
    ("no_ramp", None),
    ("twice", "lsb_ff = 1.0e+01\nlsb_ff = 1.1e+01\nramp_ns = 4.5e+02\n"),
    ("zero", "lsb_ff = 0\nramp_ns = 4.5e+02\n"),
    ("negative", "lsb_ff = -1.0e+01\nramp_ns = 4.5e+02\n"),
    ("nan", "lsb_ff = nan\nramp_ns = 4.5e+02\n"),
    ("empty", ""),
])
def test_bad_logs_fail(tmp_path, name, text):
    if text is None:
        log = CASES / f"switched_array_{name}.txt"
    else:
        log = tmp_path / "run.log"
        log.write_text(text)
    with pytest.raises(post.PostError):
        post.read(log)


def test_missing_log_fails_the_script(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "switched_array_post.py"), "lsb_ff", f"--dir={tmp_path}"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "missing" in run.stderr


@pytest.mark.parametrize("asked, printed", [
    (["lsb_ff"], ["sizing_lsb_err_pct"]),
    (["ramp_ns"], ["sizing_ramp_err_pct"]),
    (["lsb_ff", "ramp_ns"], ["sizing_lsb_err_pct", "sizing_ramp_err_pct"]),
])
def test_script_prints_what_is_asked(tmp_path, asked, printed):
    shutil.copy(CASES / "switched_array_run.txt", tmp_path / "run.log")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "switched_array_post.py"), *asked, f"--dir={tmp_path}"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == printed


@pytest.mark.parametrize("asked", [[], ["c0_ff"]])
def test_script_refuses_unknown_figures(tmp_path, asked):
    shutil.copy(CASES / "switched_array_run.txt", tmp_path / "run.log")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "switched_array_post.py"), *asked, f"--dir={tmp_path}"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0


def test_ramp_log_without_lsb_is_read_for_ramp_only():
    values = post.read(CASES / "switched_array_no_ramp.txt", ["lsb_ff"])
    assert values == {"lsb_ff": pytest.approx(11.72221)}
    with pytest.raises(post.PostError):
        post.read(CASES / "switched_array_no_ramp.txt", ["ramp_ns"])
