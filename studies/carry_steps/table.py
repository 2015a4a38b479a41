import sys

import numpy as np

from study import (ARRAYS, BIASED, BUILD, DECODER, QUASI_THRESHOLD, STEPS, SUBCKTS, StudyError,
                   corners, device_counts, digest, read_json, read_run, vb_ratio)
from pelac import waveform

CURES = {"unary": "unary", "binary": "binary", "unary_vb": "unary at VB"}


def quasi_figures(data, first, second):
    static = data["static"]
    code0, code63 = static["0"][0], static["63"][0]
    lsb = (code63 - code0) / 63
    trace = np.array(data["traces"][f"{first}_{second}"])
    reading = (trace[:, 1] - code0) / lsb
    span = [(static[str(code)][0] - code0) / lsb for code in (first, second)]
    result = waveform.excursion(trace[:, 0], reading, *span, threshold=QUASI_THRESHOLD)
    return {"above_lsb": result.above, "below_lsb": result.below,
            "above_ns": result.above_time * 1e9, "below_ns": result.below_time * 1e9,
            "peak_g_ms": float(np.max(trace[:, 2])), "lsb_ff": lsb}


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


def worst(rows, cure):
    """The corner and figures of a cure's largest phase excursion, above or below."""
    mine = [(corner, figures) for name, corner, _, _, figures in rows if name == cure]
    if not mine:
        raise StudyError(f"no runs of {cure}")
    return max(mine, key=lambda item: max(item[1]["phase_above_deg"], item[1]["phase_below_deg"]))


def ramp_range(cure, corner):
    lines = read_run(BUILD / f"ramp_{cure}_{corner}" / "ramp.json", cure)["lines"]
    values = [value * 1e9 for edges in lines.values() for value in edges.values()]
    return min(values), max(values)


def main():
    rows, summary = [], []
    for cure, label in CURES.items():
        for corner in corners():
            quasi = read_run(BUILD / f"quasi_{cure}_{corner}" / "quasi.json", cure)
            for step in STEPS:
                for first, second in (step, step[::-1]):
                    run = read_run(BUILD / f"tank_{cure}_{corner}_{first}_{second}" / "tank.json",
                                   cure, tank=True)
                    back = read_run(BUILD / f"tank_{cure}_{corner}_{second}_{first}" / "tank.json",
                                    cure, tank=True)
                    figures = {**quasi_figures(quasi, first, second), **tank_figures(run, back)}
                    rows.append((cure, corner, first, second, figures))
            at31 = read_run(BUILD / f"tank_{cure}_{corner}_31_32" / "tank.json", cure, tank=True)
            carry = next(f for c, k, a, b, f in rows if (c, k, a, b) == (cure, corner, 31, 32))
            summary.append((label, corner, carry, at31, ramp_range(cure, corner),
                            vb_ratio(cure) * corners()[corner]["vdd"] * 1e3 if cure in BIASED else None))

    print("| array | corner | LSB (fF) | LSB at 31 to 32 (deg) | phase at 31 (deg) | amplitude at 31 (V) "
          "| ramp 10 to 90 % (ns) | VB (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for label, corner, figures, at31, (fastest, slowest), bias in summary:
        print(f"| {label} | {corner} | {figures['lsb_ff']:.2f} | {figures['lsb_deg']:.2f} "
              f"| {at31['settled_phase_deg']:.1f} | {at31['settled_amplitude_v']:.3f} "
              f"| {fastest:.0f} to {slowest:.0f} | {'' if bias is None else f'{bias:.1f}'} |")

    print()
    print("| array | corner | step | C above (LSB) | C below (LSB) | time out, above and below (ns) "
          "| peak G (mS) | phase above (deg) | phase below (deg) | amplitude above, below (%) | cost (s/µs) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for cure, corner, first, second, f in rows:
        print(f"| {CURES[cure]} | {corner} | {first} to {second} | {f['above_lsb']:.2f} | {f['below_lsb']:.2f} "
              f"| {f['above_ns']:.0f}, {f['below_ns']:.0f} | {f['peak_g_ms']:.2f} "
              f"| {f['phase_above_deg']:.2f} | {f['phase_below_deg']:.2f} "
              f"| {f['amplitude_above_pct']:.1f}, {f['amplitude_below_pct']:.1f} | {f['cost_s_per_us']:.1f} |")

    print()
    for cure, label in CURES.items():
        corner, figures = worst(rows, cure)
        costs = [f["cost_s_per_us"] for c, _, _, _, f in rows if c == cure]
        print(f"{label}: worst phase excursion {max(figures['phase_above_deg'], figures['phase_below_deg']):.2f} deg "
              f"at {corner}, cost {min(costs):.1f} to {max(costs):.1f} s/µs")
    print(f"largest residual at the end of a run = {max(abs(f['residual_deg']) for *_, f in rows):.3f} deg")
    print(f"largest drift before the step = {max(abs(f['drift_deg']) for *_, f in rows):.4f} deg")
    for cure in BIASED:
        print(f"{cure} vb ratio = {vb_ratio(cure):.5f}")
    print()
    print("| cell | MOS | rppd | cap_cmim |")
    print("|---|---|---|---|")
    for cure in ("unary", "binary"):
        counts = device_counts(ARRAYS[cure], SUBCKTS[cure])
        print(f"| {SUBCKTS[cure]} | {counts['mos']} | {counts['rppd']} | {counts['cap_cmim']} |")
    if DECODER.is_file():
        data = read_json(BUILD / "decoder" / "decoder.json")
        if data.get("decoder") != digest(DECODER):
            raise StudyError(f"{DECODER} changed since its run; make runs it again")
        counts = data["counts"]
        print(f"| thermometer3 | {counts['mos']} | {counts['rppd']} | {counts['cap_cmim']} |")
        print(f"decoder other instances = {counts['other']}, wrong outputs = {len(data['wrong_outputs'])}, "
              f"cost = {data['wall_s'] / data['simulated_us']:.1f} s/µs")
    else:
        print(f"{DECODER} is not there")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, waveform.WaveformError) as error:
        sys.exit(f"table.py: {error}")
