import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# samples a period for the DFT, taken by linear interpolation between the simulator's points
SAMPLES = 64


class WaveformError(Exception):
    pass


@dataclass(frozen=True)
class Cycles:
    start: np.ndarray
    amplitude: np.ndarray
    phase: np.ndarray


@dataclass(frozen=True)
class Excursion:
    above: float
    below: float
    above_time: float
    below_time: float


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} names a vector twice")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path} has no line of vector names")
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two points")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
    table = np.array(rows)
    vectors = dict(zip(names, table.T))
    check(vectors[names[0]], *(vectors[name] for name in names[1:]))
    return vectors


def check(time, *signals):
    """Float arrays of a waveform; time must rise strictly and every value be finite."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError(f"a waveform needs at least two points, got {time.size}")
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    for array in arrays:
        if array.shape != time.shape:
            raise WaveformError(f"{array.size} values against {time.size} time points")
    for array in [time, *arrays]:
        if not np.all(np.isfinite(array)):
            raise WaveformError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise WaveformError(f"time does not rise after {time[index]:.6g} s")
    return (time, *arrays)


def wrap(degrees):
    """Angles into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)


def unwrap(degrees):
    """A continuous phase from wrapped ones: every step between neighbours is taken under 180 degrees."""
    degrees = np.asarray(degrees, dtype=float)
    if degrees.size == 0:
        return degrees
    steps = wrap(np.diff(degrees))
    return degrees[0] + np.concatenate(([0.0], np.cumsum(steps)))


def cycles(time, voltage, frequency, start=None, stop=None, samples=SAMPLES):
    """Amplitude and phase of the fundamental over each whole period from start to stop.

    The phase is that of A cos(2 pi f t + phase) in degrees, t being the simulator's time, so the
    difference of two signals' phases is their phase difference.
    """
    time, voltage = check(time, voltage)
    if not (isinstance(frequency, numbers.Real) and math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency must be positive, got {frequency!r}")
    if not (isinstance(samples, numbers.Integral) and samples >= 4):
        raise WaveformError(f"samples must be an integer of at least 4, got {samples!r}")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform, "
                            f"{time[0]:.6g} to {time[-1]:.6g} s")
    period = 1.0 / frequency
    # a window that is a whole number of periods within rounding keeps its last period
    count = math.floor((stop - start) / period + 1e-6)
    if count < 1:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s holds no whole period")

    offsets = np.arange(samples) / samples * period
    starts = start + np.arange(count) * period
    grid = starts[:, None] + offsets[None, :]
    values = np.interp(grid, time, voltage)
    angle = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(values * np.cos(angle), axis=1)
    quadrature = 2 * np.mean(values * np.sin(angle), axis=1)
    return Cycles(start=starts, amplitude=np.hypot(in_phase, quadrature),
                  phase=np.degrees(np.arctan2(-quadrature, in_phase)))


def _time_over(time, excess):
    """Time during which excess is above zero, linear between points."""
    before, after = excess[:-1], excess[1:]
    spans = np.diff(time)
    fraction = np.where((before > 0) & (after > 0), 1.0, 0.0)
    rising = (before <= 0) & (after > 0)
    falling = (before > 0) & (after <= 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(rising, after / (after - before), fraction)
        fraction = np.where(falling, before / (before - after), fraction)
    return float(np.sum(fraction * spans))


def excursion(time, values, first, second, threshold=0.0):
    """How far values leave the span of first and second, above and below, and for how long.

    The times count only where the values are more than threshold outside the span.
    """
    time, values = check(time, values)
    for name, value in (("first", first), ("second", second), ("threshold", threshold)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise WaveformError(f"{name} must be a finite number, got {value!r}")
    if threshold < 0:
        raise WaveformError(f"threshold must not be negative, got {threshold}")
    high, low = max(first, second), min(first, second)
    return Excursion(above=max(float(np.max(values)) - high, 0.0),
                     below=max(low - float(np.min(values)), 0.0),
                     above_time=_time_over(time, values - high - threshold),
                     below_time=_time_over(time, low - values - threshold))
