import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pelac import waveform

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import phase_post as post

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
START = 100e-9
NAMES = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")


def times(periods, points=100):
    return START + np.arange(round(periods * points) + 1) * PERIOD / points


def write(path, time, columns, names=NAMES):
    rows = np.column_stack([time, *columns])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def columns(time, output_deg, output_vpp, input_deg, drift=0.0):
    """Tank nodes about 1.2 V with a third harmonic, and a 0.8 Vpp differential input.

    drift is the relative rise of the output's amplitude across the window, linear in time.
    """
    angle = 2 * np.pi * FREQUENCY * time
    envelope = 1 + drift * (time - time[0]) / (time[-1] - time[0])
    output = output_vpp / 2 * envelope * (np.cos(angle + math.radians(output_deg))
                                          + 0.3 * np.cos(3 * angle + 1.0))
    source = 0.4 * np.cos(angle + math.radians(input_deg))
    return [1.2 + output / 2, 1.2 - output / 2, source / 2, -source / 2]


def run_folder(folder, codes):
    """codes: for each code, output phase, output Vpp and input phase."""
    for code, (output_deg, output_vpp, input_deg) in codes.items():
        time = times(48)
        write(folder / f"phase_c{code}.txt", time, columns(time, output_deg, output_vpp, input_deg))
    return folder


def script(folder, **environment):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_FIN": str(FREQUENCY), **environment}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "phase_post.py")], capture_output=True,
                          text=True, cwd=ROOT, env=dict(os.environ, **environment))


def printed(run):
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def test_phase_and_amplitude_of_each_code(tmp_path):
    # output against input: 30 - 10 = 20 and -70 - 15 = -85, so code 63 sits 105 below code 0
    run_folder(tmp_path, {0: (30.0, 0.8, 10.0), 63: (-70.0, 0.79, 15.0)})
    readings = post.readings(tmp_path, FREQUENCY)
    assert readings[0].phase == pytest.approx(20.0, abs=0.01)
    assert readings[63].phase == pytest.approx(-85.0, abs=0.01)
    assert readings[0].amplitude == pytest.approx(0.8, rel=1e-3)
    assert readings[63].amplitude == pytest.approx(0.79, rel=1e-3)
    assert readings[0].drift == pytest.approx(0.0, abs=1e-3)
    values = post.figures(readings)
    assert values["range_deg"] == pytest.approx(105.0, abs=0.01)
    assert values["centre_deg"] == pytest.approx(-32.5, abs=0.01)


def test_script_prints_the_figures(tmp_path):
    run_folder(tmp_path, {0: (30.0, 0.8, 10.0), 63: (-70.0, 0.79, 15.0)})
    run = script(tmp_path)
    assert run.returncode == 0, run.stderr
    values = printed(run)
    assert list(values) == ["range_deg", "centre_deg", "phase_c0_deg", "amp_c0_vpp", "drift_c0_pct",
                            "phase_c63_deg", "amp_c63_vpp", "drift_c63_pct"]
    assert values["range_deg"] == pytest.approx(105.0, abs=0.01)
    assert values["centre_deg"] == pytest.approx(-32.5, abs=0.01)
    assert values["phase_c63_deg"] == pytest.approx(-85.0, abs=0.01)
    assert values["amp_c63_vpp"] == pytest.approx(0.79, abs=1e-3)


@pytest.mark.parametrize("first, last, offset, middle", [
    (-120.0, 118.0, -122.0, 179.0),
    (118.0, -120.0, 122.0, 179.0),
    (10.0, -100.0, -110.0, -45.0),
    (-100.0, 10.0, 110.0, -45.0),
    (170.0, -170.0, 20.0, 180.0),
])
def test_range_and_centre_in_both_orders(tmp_path, first, last, offset, middle):
    # the first two straddle 180 degrees, where max minus min of the absolute phases reads 238;
    # the plain mean of the last pair, 0, would pass an inverting block as centred
    run_folder(tmp_path, {0: (first + 40.0, 0.8, 40.0), 63: (last - 25.0, 0.8, -25.0)})
    values = post.figures(post.readings(tmp_path, FREQUENCY))
    assert values["range_deg"] == pytest.approx(abs(offset), abs=0.01)
    assert values["range_deg"] < 180
    assert post.offsets({0: first, 63: last})[63] == pytest.approx(offset)
    assert waveform.wrap(values["centre_deg"] - middle) == pytest.approx(0.0, abs=0.01)


def test_range_over_more_codes():
    # offsets 0, +40 and -70
    assert post.phase_range({0: 170.0, 31: -150.0, 63: 100.0}) == pytest.approx(110.0)


def drifted(drift_pct):
    """Linear rise across the window for which the two halves' mean amplitudes differ by drift_pct of the first."""
    fraction = drift_pct / 100
    return fraction / (0.5 - fraction / 4)


@pytest.mark.parametrize("drift_pct, settled", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_drift_across_the_window(tmp_path, drift_pct, settled):
    time = times(480, points=40)
    write(tmp_path / "phase_c0.txt", time, columns(time, 10.0, 0.8, 0.0))
    write(tmp_path / "phase_c63.txt", time, columns(time, -100.0, 0.8, 0.0, drift=drifted(drift_pct)))
    reading = post.read_code(tmp_path / "phase_c63.txt", FREQUENCY)
    assert reading.drift == pytest.approx(abs(drift_pct), abs=0.01)
    run = script(tmp_path)
    if settled:
        assert run.returncode == 0, run.stderr
        assert printed(run)["drift_c63_pct"] == pytest.approx(abs(drift_pct), abs=0.01)
    else:
        assert run.returncode != 0
        assert "code 63" in run.stderr and "drifts" in run.stderr
        assert run.stdout == ""


def good(time):
    return columns(time, 10.0, 0.8, 0.0)


def garbled(path):
    time = times(48)
    write(path, time, good(time))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def truncated(path):
    time = times(48)
    write(path, time, good(time))
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    path.write_text("\n".join(lines) + "\n")


def backwards(path):
    time = times(48)
    time[100], time[101] = time[101], time[100]
    write(path, time, good(time))


def not_a_number(path):
    time = times(48)
    values = good(time)
    values[1][50] = np.nan
    write(path, time, values)


def short(periods):
    def make(path):
        time = times(periods)
        write(path, time, good(time))
    return make


def without_input(path):
    time = times(48)
    write(path, time, good(time)[:3], names=NAMES[:4])


def without_names(path):
    time = times(48)
    write(path, time, good(time))
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


@pytest.mark.parametrize("name, make, message", [
    ("missing", None, "missing"),
    ("empty", lambda path: path.write_text(""), "empty"),
    ("garbled", garbled, "cannot read"),
    ("truncated", truncated, "fields"),
    ("backwards", backwards, "does not rise"),
    ("nan", not_a_number, "not finite"),
    ("under a period", short(0.9), "no whole period"),
    ("one period", short(1.5), "two"),
    ("no input", without_input, "v(inn)"),
    ("no names", without_names, "names"),
])
def test_bad_files_fail(tmp_path, name, make, message):
    time = times(48)
    write(tmp_path / "phase_c0.txt", time, good(time))
    if make is not None:
        make(tmp_path / "phase_c63.txt")
    with pytest.raises(post.PostError, match=re.escape(message)):
        post.readings(tmp_path, FREQUENCY)
    run = script(tmp_path)
    assert run.returncode != 0
    assert "code 63" in run.stderr and message in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("present, absent", [(0, 63), (63, 0)])
def test_missing_code_fails(tmp_path, present, absent):
    time = times(48)
    write(tmp_path / f"phase_c{present}.txt", time, good(time))
    write(tmp_path / "phase_c31.txt", time, good(time))
    run = script(tmp_path)
    assert run.returncode != 0
    assert f"code {absent}" in run.stderr and "missing" in run.stderr
    assert run.stdout == ""


def test_flat_output_fails(tmp_path):
    time = times(48)
    write(tmp_path / "phase_c0.txt", time, good(time))
    write(tmp_path / "phase_c63.txt", time, [np.full(time.size, 1.2)] * 2 + good(time)[2:])
    with pytest.raises(post.PostError, match="no fundamental"):
        post.readings(tmp_path, FREQUENCY)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_FIN": ""}, "SIGNOFF_FIN"),
    ({"SIGNOFF_FIN": "2.4 GHz"}, "SIGNOFF_FIN"),
    ({"SIGNOFF_FIN": "-2.4e9"}, "SIGNOFF_FIN"),
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR"),
])
def test_script_needs_its_environment(tmp_path, environment, message):
    run_folder(tmp_path, {0: (30.0, 0.8, 10.0), 63: (-70.0, 0.79, 15.0)})
    run = script(tmp_path, **environment)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("amplitude, settled", [(0.8 * 1.019, True), (0.8 * 0.981, True), (0.8 * 1.021, False), (0.8 * 0.979, False)])
def test_code_off_the_target_swing_fails(tmp_path, amplitude, settled):
    run_folder(tmp_path, {0: (30.0, 0.8, 10.0), 63: (-70.0, amplitude, 15.0)})
    if settled:
        assert post.readings(tmp_path, FREQUENCY)[63].amplitude == pytest.approx(amplitude, rel=1e-3)
    else:
        with pytest.raises(post.PostError, match="off 0.8 Vpp: code 63"):
            post.readings(tmp_path, FREQUENCY)
