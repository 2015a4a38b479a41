import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pelac import waveform

CODES = (0, 63)
DRIFT_LIMIT_PCT = 1.0
# the deck sets the tail current for this swing; a code that misses it ran at a current bound
TARGET_VPP = 0.8
TARGET_TOLERANCE_PCT = 2.0
VECTORS = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")


class PostError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    phase: float
    amplitude: float
    drift: float


def phasors(time, voltage, frequency):
    """Complex amplitude of the fundamental over each whole period."""
    result = waveform.cycles(time, voltage, frequency)
    return result.amplitude * np.exp(1j * np.radians(result.phase))


def read_code(path, frequency):
    """Phase of V(OUTP,OUTN) against V(INP,INN), the output's peak to peak and its drift across the window."""
    try:
        vectors = waveform.read_wrdata(path)
        missing = [name for name in VECTORS if name not in vectors]
        if missing:
            raise PostError(f"{path} holds no {', '.join(missing)}")
        time = vectors["time"]
        output = phasors(time, vectors["v(outp)"] - vectors["v(outn)"], frequency)
        source = phasors(time, vectors["v(inp)"] - vectors["v(inn)"], frequency)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None
    half = len(output) // 2
    if half < 1:
        raise PostError(f"{path} holds {len(output)} whole period at {frequency:.6g} Hz, and its halves need two")
    early = np.mean(np.abs(output[:half]))
    late = np.mean(np.abs(output[-half:]))
    if early <= 0 or abs(np.mean(source)) <= 0:
        raise PostError(f"{path} holds no fundamental at {frequency:.6g} Hz")
    phase = waveform.wrap(math.degrees(np.angle(np.mean(output)) - np.angle(np.mean(source))))
    return Reading(phase=float(phase), amplitude=float(2 * abs(np.mean(output))),
                   drift=float(100 * abs(late - early) / early))


def offsets(phases):
    """Each code's phase against code 0's, wrapped, so that a range across 180 degrees is not read as its complement."""
    return {code: float(waveform.wrap(phase - phases[CODES[0]])) for code, phase in phases.items()}


def phase_range(phases):
    values = offsets(phases).values()
    return max(values) - min(values)


def centre(phases):
    """Mean of the phases of the end codes, taken along the arc between them.

    It equals the plain mean of the two wrapped phases unless they lie either side of 180 degrees,
    where the plain mean would put an inverting block near 0.
    """
    first, last = phases[CODES[0]], phases[CODES[-1]]
    return float(waveform.wrap(first + waveform.wrap(last - first) / 2))


def input_frequency(environment):
    text = environment.get("SIGNOFF_FIN")
    if not text:
        raise PostError("no input frequency (SIGNOFF_FIN)")
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"cannot read SIGNOFF_FIN = {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"SIGNOFF_FIN = {text} is not a positive frequency")
    return value


def readings(folder, fin):
    found = {}
    for code in CODES:
        try:
            found[code] = read_code(Path(folder) / f"phase_c{code}.txt", fin)
        except PostError as error:
            raise PostError(f"code {code}: {error}") from None
    unsettled = [f"code {code} by {reading.drift:.3f} %" for code, reading in found.items()
                 if not reading.drift <= DRIFT_LIMIT_PCT]
    if unsettled:
        raise PostError(f"amplitude drifts across the window, more than {DRIFT_LIMIT_PCT} %: {', '.join(unsettled)}")
    missed = [f"code {code} at {reading.amplitude:.4f} Vpp" for code, reading in found.items()
              if not abs(reading.amplitude / TARGET_VPP - 1) * 100 <= TARGET_TOLERANCE_PCT]
    if missed:
        raise PostError(f"amplitude more than {TARGET_TOLERANCE_PCT} % off {TARGET_VPP} Vpp: {', '.join(missed)}")
    return found


def figures(readings):
    phases = {code: reading.phase for code, reading in readings.items()}
    values = {"range_deg": phase_range(phases), "centre_deg": centre(phases)}
    for code, reading in readings.items():
        values[f"phase_c{code}_deg"] = reading.phase
        values[f"amp_c{code}_vpp"] = reading.amplitude
        values[f"drift_c{code}_pct"] = reading.drift
    return values


def main(environment):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("no run folder (SIGNOFF_DIR)")
    for name, value in figures(readings(folder, input_frequency(environment))).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ)
    except PostError as error:
        sys.exit(f"phase_post: {error}")
