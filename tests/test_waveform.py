import math

import numpy as np
import pytest

from pelac import waveform

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY


def sampled(periods, points_a_period=200, start=0.0):
    return start + np.arange(periods * points_a_period + 1) * PERIOD / points_a_period


def test_sine_of_known_phase_and_amplitude():
    time = sampled(10, start=0.3e-9)
    voltage = 0.6 + 0.2 * np.cos(2 * np.pi * FREQUENCY * time + math.radians(30))
    result = waveform.cycles(time, voltage, FREQUENCY)
    assert len(result.start) == 10
    assert result.start[0] == pytest.approx(0.3e-9)
    assert result.amplitude == pytest.approx(np.full(10, 0.2), rel=1e-4)
    assert result.phase == pytest.approx(np.full(10, 30.0), abs=0.01)


def test_sine_lags_cosine_by_ninety_degrees():
    time = sampled(4)
    result = waveform.cycles(time, 0.05 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY)
    assert result.amplitude == pytest.approx(np.full(4, 0.05), rel=1e-4)
    assert result.phase == pytest.approx(np.full(4, -90.0), abs=0.01)


def test_window_holds_whole_periods_only():
    time = sampled(10)
    voltage = np.cos(2 * np.pi * FREQUENCY * time)
    assert len(waveform.cycles(time, voltage, FREQUENCY, start=2 * PERIOD, stop=6.9 * PERIOD).start) == 4
    assert len(waveform.cycles(time, voltage, FREQUENCY, stop=PERIOD).start) == 1
    with pytest.raises(waveform.WaveformError):
        waveform.cycles(time, voltage, FREQUENCY, stop=0.999 * PERIOD)


def test_phase_ramp_across_180_degrees():
    # 150 to 210 degrees over 20 periods, so the wrapped phase jumps to -180 halfway; the
    # offset frequency leaks about 0.2 degrees into each cycle
    time = sampled(20)
    drift = math.radians(150) + math.radians(60) * time / time[-1]
    result = waveform.cycles(time, np.cos(2 * np.pi * FREQUENCY * time + drift), FREQUENCY)
    assert np.all(result.phase > -180) and np.all(result.phase <= 180)
    assert result.phase[0] == pytest.approx(151.5, abs=0.3)
    assert result.phase[-1] == pytest.approx(208.5 - 360, abs=0.3)
    continuous = waveform.unwrap(result.phase)
    assert np.diff(continuous) == pytest.approx(np.full(19, 3.0), abs=0.05)
    assert continuous[-1] == pytest.approx(208.5, abs=0.3)


def test_wrap_at_its_limits():
    assert waveform.wrap(180.0) == 180.0
    assert waveform.wrap(-180.0) == 180.0
    assert waveform.wrap(180.0 + 1e-9) == pytest.approx(-180.0 + 1e-9, abs=1e-12)
    assert waveform.wrap(-180.0 + 1e-9) == pytest.approx(-180.0 + 1e-9, abs=1e-12)
    assert waveform.wrap([370.0, -370.0, 0.0]) == pytest.approx([10.0, -10.0, 0.0])


def test_excursion_above_the_span():
    result = waveform.excursion([0, 1, 2, 3], [31, 31, 33, 31], 31, 32, threshold=0.5)
    assert result.above == pytest.approx(1.0)
    assert result.below == 0.0
    # 32.5 is crossed a quarter of the way into each neighbouring interval
    assert result.above_time == pytest.approx(0.5)
    assert result.below_time == 0.0


def test_excursion_below_the_span():
    result = waveform.excursion([0, 2, 4, 6], [31, 29.5, 30.0, 32], 31, 32, threshold=0.5)
    assert result.above == 0.0
    assert result.below == pytest.approx(1.5)
    # 30.5 is crossed two thirds into the first interval and a quarter into the last
    assert result.below_time == pytest.approx(4.0 / 3.0 + 2.0 + 0.5)


def test_either_order_of_the_codes_gives_one_span():
    time = [0, 1, 2, 3, 4]
    values = [32, 33, 31.5, 30, 31]
    assert waveform.excursion(time, values, 31, 32) == waveform.excursion(time, values, 32, 31)


@pytest.mark.parametrize("values", [[31, 33, 31, 34, 32], [31, 34, 31, 33, 32]])
def test_greatest_peak_is_taken_in_either_order(values):
    assert waveform.excursion(range(5), values, 31, 32).above == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[32, 29, 31, 30, 31], [32, 30, 31, 29, 31]])
def test_deepest_dip_is_taken_in_either_order(values):
    assert waveform.excursion(range(5), values, 32, 31).below == pytest.approx(2.0)


def test_threshold_just_reached_and_just_passed():
    reached = waveform.excursion([0, 1, 2], [31, 32.5, 31], 31, 32, threshold=0.5)
    passed = waveform.excursion([0, 1, 2], [31, 32.5 + 1e-9, 31], 31, 32, threshold=0.5)
    assert reached.above == pytest.approx(0.5) and reached.above_time == 0.0
    assert passed.above_time > 0.0
    dipped = waveform.excursion([0, 1, 2], [31, 30.5 - 1e-9, 31], 31, 32, threshold=0.5)
    assert dipped.below_time > 0.0
    assert waveform.excursion([0, 1, 2], [31, 30.5, 31], 31, 32, threshold=0.5).below_time == 0.0


def test_reads_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time  v(p)  v(n) \n 0.0 1.2 1.2 \n 1e-12 1.25 1.15 \n 2e-12 1.3 1.1 \n")
    vectors = waveform.read_wrdata(path)
    assert list(vectors) == ["time", "v(p)", "v(n)"]
    assert vectors["v(n)"] == pytest.approx([1.2, 1.15, 1.1])


@pytest.mark.parametrize("text", [
    "",
    " time v(p)\n",
    " time v(p)\n 0 1.2\n",
    " 0 1.2\n 1e-12 1.3\n 2e-12 1.4\n",
    " time v(p)\n 0 1.2\n 1e-12 1.3 1.4\n",
    " time v(p)\n 0 1.2\n 1e-12 nonsense\n",
    " time v(p)\n 0 1.2\n 1e-12 nan\n",
    " time v(p)\n 0 1.2\n 2e-12 1.3\n 1e-12 1.4\n",
    " time v(p)\n 0 1.2\n 0 1.3\n",
    " time time\n 0 1.2\n 1e-12 1.3\n",
])
def test_bad_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("time, voltage", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1e-9, 2e-9], [1.0, 1.0]),
    ([0.0, 2e-9, 1e-9], [1.0, 1.0, 1.0]),
    ([0.0, 1e-9, math.inf], [1.0, 1.0, 1.0]),
])
def test_bad_waveforms_fail(time, voltage):
    with pytest.raises(waveform.WaveformError):
        waveform.cycles(time, voltage, FREQUENCY)
    with pytest.raises(waveform.WaveformError):
        waveform.excursion(time, voltage, 0.0, 1.0)


@pytest.mark.parametrize("frequency, start, stop", [
    (0.0, None, None),
    (-FREQUENCY, None, None),
    (math.nan, None, None),
    (FREQUENCY, -1e-9, None),
    (FREQUENCY, None, 10 * PERIOD),
])
def test_bad_windows_fail(frequency, start, stop):
    time = sampled(4)
    with pytest.raises(waveform.WaveformError):
        waveform.cycles(time, np.cos(2 * np.pi * FREQUENCY * time), frequency, start, stop)


@pytest.mark.parametrize("samples", [3, 0, 8.0])
def test_too_few_samples_fail(samples):
    time = sampled(4)
    with pytest.raises(waveform.WaveformError):
        waveform.cycles(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, samples=samples)
    assert len(waveform.cycles(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, samples=4).start) == 4


def test_bad_span_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.excursion([0, 1], [0, 1], math.nan, 1.0)
    with pytest.raises(waveform.WaveformError):
        waveform.excursion([0, 1], [0, 1], 0.0, 1.0, threshold=-0.1)
