import cmath
import math
import sys

import numpy as np

from study import (ARRAYS, BUILD, FIXED_F, FREQUENCY, INDUCTANCE, Q, QUASI_THRESHOLD, SHUNT, STEPS, SUBCKTS,
                   TC1, StudyError, corners, device_counts, point, read_run)
from pelac import waveform

CURES = {"unary": "drawn, plates at VSS", "unary_vb": "hand-set VB", "unary_track": "tracking VB",
         "binary": "binary, hand-set VB"}


def tank_phase(capacitance_ff, conductance_ms, temperature):
    """Quasi-static phase of a side of the study's tank, in degrees, with the array's C and G a side."""
    omega = 2 * math.pi * FREQUENCY
    resistance = omega * INDUCTANCE / Q * (1 + TC1 * (temperature - 27.0))
    admittance = (1 / complex(resistance, omega * INDUCTANCE) + 1 / SHUNT
                  + 1j * omega * (FIXED_F + capacitance_ff * 1e-15) + conductance_ms * 1e-3)
    return -math.degrees(cmath.phase(admittance))


def quasi_figures(data, first, second, temperature=27.0):
    static = data["static"]
    code0, code63 = static["0"][0], static["63"][0]
    lsb = (code63 - code0) / 63
    trace = np.array(data["traces"][f"{first}_{second}"])
    time, capacitance, conductance = trace[:, 0], trace[:, 1], trace[:, 2]
    reading = (capacitance - code0) / lsb
    span = [(static[str(code)][0] - code0) / lsb for code in (first, second)]
    result = waveform.excursion(time, reading, *span, threshold=QUASI_THRESHOLD)

    # the phase quasi-statically, and with the capacitance held inside its span so only the loss moves it
    ends = [tank_phase(*static[str(code)], temperature) for code in (first, second)]
    held = np.clip(capacitance, min(static[str(first)][0], static[str(second)][0]),
                   max(static[str(first)][0], static[str(second)][0]))
    full = waveform.excursion(time, [tank_phase(c, g, temperature) for c, g in zip(capacitance, conductance)], *ends)
    loss = waveform.excursion(time, [tank_phase(c, g, temperature) for c, g in zip(held, conductance)], *ends)
    return {"above_lsb": result.above, "below_lsb": result.below,
            "above_ns": result.above_time * 1e9, "below_ns": result.below_time * 1e9,
            "peak_g_ms": float(np.max(conductance)), "lsb_ff": lsb,
            "quasi_phase_deg": max(full.above, full.below), "loss_phase_deg": max(loss.above, loss.below)}


def tank_figures(run, back):
    start = np.array(run["start_s"])
    relative = waveform.unwrap(waveform.wrap(np.array(run["phase_deg"]) - run["settled_phase_deg"]))
    end = float(waveform.wrap(back["settled_phase_deg"] - run["settled_phase_deg"]))
    phase = waveform.excursion(start, relative, 0.0, end)
    first, second = run["settled_amplitude_v"], back["settled_amplitude_v"]
    amplitude = waveform.excursion(start, np.array(run["amplitude_v"]), first, second)
    return {"phase_above_deg": phase.above, "phase_below_deg": phase.below,
            "amplitude_above_pct": 100 * amplitude.above / max(first, second),
            "amplitude_below_pct": 100 * amplitude.below / min(first, second),
            "residual_deg": float(waveform.wrap(run["end_phase_deg"] - back["settled_phase_deg"])),
            "drift_deg": run["drift_deg"], "lsb_deg": abs(end),
            "cost_s_per_us": run["wall_s"] / run["simulated_us"]}


def phase_out(figures):
    return max(figures["phase_above_deg"], figures["phase_below_deg"])


def worst(rows, cure, corner=None):
    """The row of a cure's largest phase excursion, above or below, at one corner point or over all."""
    mine = [row for row in rows if row[0] == cure and corner in (None, row[1])]
    if not mine:
        raise StudyError(f"no runs of {cure}{'' if corner is None else ' at ' + corner}")
    return max(mine, key=lambda row: phase_out(row[4]))


def share(figures):
    """The phase that the loss peak alone gives quasi-statically, in per cent of the tank's excursion."""
    measured = phase_out(figures)
    if measured <= 0:
        return 0.0
    return 100 * figures["loss_phase_deg"] / measured


def collect(cures):
    rows, biases = [], {}
    for cure in cures:
        for corner in corners():
            temperature = point(corner)["temp"]
            biases[cure, corner] = read_run(BUILD / f"bias_{cure}_{corner}" / "bias.json", cure)
            quasi = read_run(BUILD / f"quasi_{cure}_{corner}" / "quasi.json", cure)
            for step in STEPS:
                for first, second in (step, step[::-1]):
                    run = read_run(BUILD / f"tank_{cure}_{corner}_{first}_{second}" / "tank.json", cure, tank=True)
                    back = read_run(BUILD / f"tank_{cure}_{corner}_{second}_{first}" / "tank.json", cure, tank=True)
                    figures = {**quasi_figures(quasi, first, second, temperature), **tank_figures(run, back)}
                    rows.append((cure, corner, first, second, figures))
    return rows, biases


def main(arguments):
    cures = arguments or ["unary", "unary_vb", "unary_track"]
    unknown = [cure for cure in cures if cure not in CURES]
    if unknown:
        raise StudyError(f"no cure {', '.join(unknown)}")
    rows, biases = collect(cures)

    print("| point | array | VB (mV) | V_on (mV) | half point - VDD/2 (mV) | C out (LSB) | peak G (mS) "
          "| phase out (deg) | at step | quasi-static, loss alone (deg) | loss share of the excursion (%) | amplitude out (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners():
        for cure in cures:
            mine = [row for row in rows if row[:2] == (cure, corner)]
            _, _, first, second, figures = worst(rows, cure, corner)
            bias = biases[cure, corner]
            c_out = max(max(f["above_lsb"], f["below_lsb"]) for *_, f in mine)
            peak = max(f["peak_g_ms"] for *_, f in mine)
            amplitude = max(max(f["amplitude_above_pct"], f["amplitude_below_pct"]) for *_, f in mine)
            print(f"| {corner} | {CURES[cure]} | {1e3 * bias['vb_v']:.1f} | {1e3 * bias['von_v']:.0f} "
                  f"| {1e3 * bias['offset_v']:.1f} | {c_out:.2f} | {peak:.2f} | {phase_out(figures):.2f} "
                  f"| {first} to {second} | {figures['quasi_phase_deg']:.2f}, {figures['loss_phase_deg']:.2f} "
                  f"| {share(figures):.0f} | {amplitude:.1f} |")

    print()
    for cure in cures:
        cure_name, corner, first, second, figures = worst(rows, cure)
        costs = [f["cost_s_per_us"] for c, *_, f in rows if c == cure]
        print(f"{CURES[cure]}: worst phase excursion {phase_out(figures):.2f} deg at {corner}, {first} to {second}; "
              f"cost {min(costs):.1f} to {max(costs):.1f} s/µs, median {float(np.median(costs)):.1f}")
    print(f"largest residual at the end of a run = {max(abs(f['residual_deg']) for *_, f in rows):.3f} deg")
    print(f"largest drift before the step = {max(abs(f['drift_deg']) for *_, f in rows):.4f} deg")
    if "unary_track" in cures:
        for corner in corners():
            bias = biases["unary_track", corner]
            print(f"tracking bias at {corner}: VB {1e3 * bias['vb_v']:.1f} mV, sink {1e6 * bias['sink_a']:.2f} µA "
                  f"of its mirror's {4e6 * bias['mirror_a']:.2f}, V_DS over V_DSsat {1e3 * bias['vb_v']:.0f} over "
                  f"{1e3 * bias['sink_sat_v']:.0f} mV, supply {1e6 * bias['supply_a']:.1f} µA")

    print()
    print("| cell | MOS | rppd | cap_cmim |")
    print("|---|---|---|---|")
    for cure in dict.fromkeys(cure for cure in cures if cure != "unary_vb"):
        counts = device_counts(ARRAYS[cure], SUBCKTS[cure])
        print(f"| {SUBCKTS[cure]} | {counts['mos']} | {counts['rppd']} | {counts['cap_cmim']} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, waveform.WaveformError) as error:
        sys.exit(f"table.py: {error}")
