import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from pelac import pex, spiral_capacitance, waveform

BUILD = ROOT / "build" / "core_cost"
NETLISTS = BUILD / "netlists"
RUNS = BUILD / "runs"
KPEX = ROOT / "build" / "kpex" / "core" / "core__core" / "core_k25d_pex_netlist.spice"
MERGED = ROOT / "build" / "pex" / "core.spice"
SCHEMATIC = ROOT / "design" / "phase_shifter" / "core.spice"
WINDING = ROOT / "build" / "kpex" / pex.WINDING_FOLDER
SPIRAL = ROOT / "design" / "primitives" / "inductor3_lr.spice"
DRIVER = ROOT / "design" / "phase_shifter" / "pa_driver.spice"

CELL = "core"
PORTS = ["INP", "INN", "OUTP", "OUTN", "TAIL", "D0", "D1", "D2", "U0", "U1", "U2", "U3", "U4", "U5", "U6",
         "VDD", "VSS"]
BENCH_NODES = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "TAIL": "tail", "VDD": "vdd",
               "VSS": "0"}
LINES = ["d0", "d1", "d2", "u0", "u1", "u2", "u3", "u4", "u5", "u6"]
# the first is where lumped couplings go; the bench ties VSS to 0
GROUNDS = ("VSS", "0")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
INPUT_PEAK = 0.2
TAIL_CURRENT = 1.6e-3
VDD = 1.2
DRIVER_SUPPLY = 1.2
DRIVER_BIAS = 0.55
STOP = 0.2e-6
WINDOW = (0.1e-6, 0.2e-6)
HALVES = ((0.1e-6, 0.15e-6), (0.15e-6, 0.2e-6))

CODES = (0, 31, 63)
REPEATS = 3
THRESHOLDS_FF = ("0.05", "0.2", "1")
REFERENCE_DIVISOR = 160
# netlist and the divisors of the period for the maximum step
CASES = {"fingers": (40,), "merged": (20, 40, 80, 160), **{f"lumped_{value}": (40,) for value in THRESHOLDS_FF}}
LIMIT_AMPLITUDE = 0.005
LIMIT_PHASE_DEG = 0.5


class StudyError(Exception):
    pass


def lump(capacitors, threshold):
    """Couplings under threshold between two nets off ground as the same capacitance from each net to ground.

    capacitors are (net, net, farads); the lumped shares of a net go to ground as one capacitor.
    """
    kept, shares = [], {}
    for a, b, farads in capacitors:
        if a in GROUNDS or b in GROUNDS or farads >= threshold:
            kept.append((a, b, farads))
            continue
        for net in (a, b):
            shares[net] = shares.get(net, 0.0) + farads
    return kept + [(net, GROUNDS[0], farads) for net, farads in shares.items()]


# netlists

def stored_winding(turns, width, spacing, outer):
    """The spiral's winding from the kpex run that make pex left, without running kpex again."""
    sizes = {"turns": turns, "width": width, "spacing": spacing, "outer": outer}
    # the cell lives only as long as its layout
    layout, cell, _ = spiral_capacitance.opened(turns, width, spacing, outer)
    key = spiral_capacitance.fingerprint(sizes, cell, spiral_capacitance.centre_lines(turns, width, spacing, outer))
    path = WINDING / cell.name / spiral_capacitance.RESULT
    record = spiral_capacitance.cached(path, sizes, key)
    if not record:
        raise StudyError(f"{path} holds no kpex run of this spiral; make pex first")
    return spiral_capacitance.Lumped(**record["capacitance"])


def capacitor_lines(text):
    found = []
    for line in text.splitlines():
        if re.match(r"C\w*\s", line):
            _, a, b, value = line.split()
            found.append((a, b, pex.number(value)))
    return found


def lumped_text(text, threshold):
    lines = [line for line in text.splitlines() if not re.match(r"C\w*\s", line)]
    end = lines.index(f".ends {CELL}")
    capacitors = [f"C{index} {a} {b} {farads:.6g}"
                  for index, (a, b, farads) in enumerate(lump(capacitor_lines(text), threshold), 1)]
    return "\n".join(lines[:end] + capacitors + lines[end:]) + "\n"


def counts(text):
    models = [line.split() for line in text.splitlines() if line.startswith("X")]
    capacitors = capacitor_lines(text)
    return {"mos": sum(any(word in MOS for word in words) for words in models),
            "rppd": sum("rppd" in words for words in models),
            "cap_cmim": sum("cap_cmim" in words for words in models),
            "capacitors": len(capacitors),
            "couplings": sum(a not in GROUNDS and b not in GROUNDS for a, b, _ in capacitors)}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def write_netlists():
    for path in (KPEX, MERGED, SCHEMATIC):
        if not path.is_file():
            raise StudyError(f"{path} is missing; make pex first")
    ports = pex.schematic_ports(SCHEMATIC.read_text(), CELL)
    if ports != PORTS:
        raise StudyError(f"{SCHEMATIC}: core has ports {' '.join(ports)}")
    source = KPEX.read_text()
    try:
        texts = {"fingers": pex.convert(source, CELL, ports, str(KPEX), stored_winding, fingers=True),
                 "merged": pex.convert(source, CELL, ports, str(KPEX), stored_winding)}
    except pex.PexError as error:
        raise StudyError(str(error)) from None

    # build/pex/core.spice must be this kpex run, merged
    given = MERGED.read_text().split("\n", 1)[1]
    if given != texts["merged"]:
        raise StudyError(f"{MERGED} is not the merged form of {KPEX}; make pex again")
    for value in THRESHOLDS_FF:
        texts[f"lumped_{value}"] = lumped_text(texts["merged"], float(value) * 1e-15)

    if NETLISTS.exists():
        shutil.rmtree(NETLISTS)
    NETLISTS.mkdir(parents=True)
    record = {"kpex": str(KPEX.relative_to(ROOT)), "kpex_digest": digest(KPEX),
              "merged": str(MERGED.relative_to(ROOT)), "date": datetime.date.today().isoformat(), "netlists": {}}
    for name, text in texts.items():
        heading = {"fingers": "every finger and unit as kpex wrote it",
                   "merged": "fingers and units merged with m, as build/pex/core.spice"}.get(name)
        if heading is None:
            heading = f"merged, couplings under {name.split('_')[1]} fF lumped to ground"
        path = NETLISTS / f"{name}.spice"
        path.write_text(f"* core, extracted by klayout-pex (2.5D, capacitance only), {heading}\n" + text)
        record["netlists"][name] = {"digest": digest(path), **counts(text)}
    (NETLISTS / "netlists.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, found in record["netlists"].items():
        print(name, found)


def netlist_record():
    path = NETLISTS / "netlists.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; make netlists first")
    record = json.loads(path.read_text())
    for name, found in record["netlists"].items():
        if digest(NETLISTS / f"{name}.spice") != found["digest"]:
            raise StudyError(f"{NETLISTS / name}.spice changed after netlists.json was written")
    return record


# runs

def run_names():
    return [f"{netlist}_T{divisor}_code{code}_{repeat}" for netlist, divisors in CASES.items()
            for divisor in divisors for code in CODES for repeat in range(1, REPEATS + 1)]


def parse_name(name):
    match = re.fullmatch(r"([\w.]+?)_T(\d+)_code(\d+)_(\d+)", name)
    if not match or name not in run_names():
        raise StudyError(f"{name} is not a run of the study")
    return match[1], int(match[2]), int(match[3]), int(match[4])


def levels(code):
    return [(code >> bit) & 1 for bit in range(3)] + [int(unit < code >> 3) for unit in range(7)]


def deck(netlist, divisor, code, analysis):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    step = PERIOD / divisor
    vectors = "v(outp) v(outn) v(inp) v(inn) i(vdd)"
    lines = [f"core cost study, {netlist} at T/{divisor}, code {code}",
             f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ", ".temp 27",
             f".include {SPIRAL}", f".include {NETLISTS / netlist}.spice", f".include {DRIVER}",
             f"VDD vdd 0 {VDD}", f"VPA vddpa 0 {DRIVER_SUPPLY}", f"VBPA vbpa 0 {DRIVER_BIAS}",
             f"VIP inp 0 dc 0 sin(0 {INPUT_PEAK} {FREQUENCY:g} 0 0 0)",
             f"VIN inn 0 dc 0 sin(0 {INPUT_PEAK} {FREQUENCY:g} 0 0 180)",
             f"IT tail 0 dc {TAIL_CURRENT:g}",
             *[f"V{line} {line} 0 {level * VDD:g}" for line, level in zip(LINES, levels(code))],
             f"X1 {' '.join(BENCH_NODES.get(port, port.lower()) for port in PORTS)} {CELL}",
             "XPA outp outn drp drn vddpa vbpa 0 pa_driver",
             ".control", "set num_threads=1"]
    if analysis == "op":
        lines += ["op", "print v(outp) v(tail)"]
    else:
        lines += [f"save {vectors}", f"tran {step:.6e} {STOP:.6e} 0 {step:.6e}", "set wr_singlescale",
                  "set wr_vecnames", f"wrdata wave.txt {vectors}", "rusage traniter tranpoints accept rejected"]
    return lines + [".endc", ".end"]


# ngspice exits 0 after an error in its control block, so its log is read as well
FAILURES = re.compile(r"\berror\b|timestep too small|aborted|\bfailed\b|iteration limit",
                      re.IGNORECASE)


def ngspice(folder, name, lines):
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        # the child's own rusage, since the cores are shared and wall time says little
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failure = FAILURES.search(text)
    if process.returncode != 0 or failure:
        found = failure.group(0) if failure else f"exit {process.returncode}"
        raise StudyError(f"ngspice failed in {folder / name}.sp ({found}), see {name}.log")
    return text, usage


def statistic(text, label, where):
    found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{where} prints {label!r} {len(found)} times")
    return float(found[0])


def window_mean(time_s, values, window):
    count = math.floor((window[1] - window[0]) / PERIOD + 1e-6)
    grid = window[0] + np.arange(count * waveform.SAMPLES) * PERIOD / waveform.SAMPLES
    return float(np.mean(np.interp(grid, time_s, values)))


def fundamental(vectors, window):
    time_s = vectors["time"]
    output = waveform.cycles(time_s, vectors["v(outp)"] - vectors["v(outn)"], FREQUENCY, *window)
    source = waveform.cycles(time_s, vectors["v(inp)"] - vectors["v(inn)"], FREQUENCY, *window)
    phases = waveform.wrap(output.phase - source.phase)
    mean_phase = float(waveform.wrap(phases[0] + np.mean(waveform.wrap(phases - phases[0]))))
    return 2 * float(np.mean(output.amplitude)), mean_phase


def run(name):
    netlist, divisor, code, repeat = parse_name(name)
    record = netlist_record()
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"{init} is missing")
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")

    # the same deck with an operating point alone costs the start-up, the models and the point
    _, start = ngspice(folder, "op", deck(netlist, divisor, code, "op"))
    text, whole = ngspice(folder, "tran", deck(netlist, divisor, code, "tran"))
    where = f"{folder}/tran.log"
    vectors = waveform.read_wrdata(folder / "wave.txt")
    for vector in ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vdd)"):
        if vector not in vectors:
            raise StudyError(f"{folder}/wave.txt holds no {vector}")
    if abs(vectors["time"][-1] - STOP) > PERIOD / divisor:
        raise StudyError(f"{folder}/wave.txt ends at {vectors['time'][-1]:.6g} s, not {STOP:g}")
    amplitude, phase = fundamental(vectors, WINDOW)
    (first, first_phase), (second, second_phase) = (fundamental(vectors, half) for half in HALVES)
    result = {"name": name, "netlist": netlist, "netlist_digest": record["netlists"][netlist]["digest"],
              "divisor": divisor, "code": code, "repeat": repeat,
              "amplitude_pp_v": amplitude, "phase_deg": phase,
              "supply_a": -window_mean(vectors["time"], vectors["i(vdd)"], WINDOW),
              "drift_amplitude": second / first - 1, "drift_phase_deg": float(waveform.wrap(second_phase - first_phase)),
              "op_user_s": start.ru_utime, "op_system_s": start.ru_stime,
              "tran_user_s": whole.ru_utime, "tran_system_s": whole.ru_stime,
              "timepoints": statistic(text, "Transient timepoints", where),
              "rejected": statistic(text, "Rejected timepoints", where),
              "iterations": statistic(text, "Transient iterations", where),
              "load_average": os.getloadavg()[0], "date": datetime.date.today().isoformat(),
              "command": f"make -C studies/core_cost (study.py run {name})"}
    (folder / "wave.txt").unlink()
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


# tables

def read_runs():
    record = netlist_record()
    results = {}
    for name in run_names():
        path = RUNS / name / "result.json"
        if not path.is_file():
            raise StudyError(f"{path} is missing; make runs it")
        result = json.loads(path.read_text())
        if result["netlist_digest"] != record["netlists"][result["netlist"]]["digest"]:
            raise StudyError(f"{path} was run on another version of {result['netlist']}.spice; make runs it again")
        results[name] = result
    return record, results


def case(results, netlist, divisor, code):
    """The figures of one case over its repeats, which an unchanged netlist must give alike."""
    found = [results[f"{netlist}_T{divisor}_code{code}_{repeat}"] for repeat in range(1, REPEATS + 1)]
    for key in ("amplitude_pp_v", "phase_deg", "supply_a", "timepoints"):
        if len({entry[key] for entry in found}) != 1:
            raise StudyError(f"{netlist} at T/{divisor}, code {code}: the repeats differ in {key}")
    cost = [(entry["tran_user_s"] - entry["op_user_s"]) / (STOP * 1e6) for entry in found]
    return {**found[0], "cost": float(np.median(cost)), "cost_spread": max(cost) - min(cost),
            "start_s": float(np.median([entry["op_user_s"] for entry in found])),
            "whole": float(np.median([entry["tran_user_s"] for entry in found])) / (STOP * 1e6)}


def table():
    record, results = read_runs()
    rows = [(netlist, divisor) for netlist, divisors in CASES.items() for divisor in divisors]
    cases = {(netlist, divisor, code): case(results, netlist, divisor, code)
             for netlist, divisor in rows for code in CODES}
    dates = sorted({result["date"] for result in results.values()})
    loads = [result["load_average"] for result in results.values()]
    drift_amplitude = max(abs(found["drift_amplitude"]) for found in cases.values())
    drift_phase = max(abs(found["drift_phase_deg"]) for found in cases.values())

    lines = [f"Runs of {', '.join(dates)} on the netlists of {record['date']} from {record['kpex']} "
             f"(digest {record['kpex_digest']}); load average {min(loads):.1f} to {max(loads):.1f} on 8 cores; "
             f"drift between the halves of the window at most {drift_amplitude * 100:.3f} % and {drift_phase:.3f} deg.", "",
             "| netlist | max step | code | CPU s a simulated µs | spread of repeats | op run (CPU s) | time points "
             "| V(OUTP,OUTN) (Vpp) | phase (deg) | I(VDD) (mA) |",
             "|" + "---|" * 10]
    for netlist, divisor in rows:
        for code in CODES:
            found = cases[(netlist, divisor, code)]
            lines.append(f"| {netlist} | T/{divisor} | {code} | {found['cost']:.1f} | {found['cost_spread']:.1f} "
                         f"| {found['start_s']:.2f} | {found['timepoints']:.0f} | {found['amplitude_pp_v']:.4f} "
                         f"| {found['phase_deg']:.2f} | {found['supply_a'] * 1e3:.4f} |")

    # each cut against the form it cuts, the steps against T/160
    comparisons = [("merged", 40, "fingers", 40), *((f"lumped_{value}", 40, "merged", 40) for value in THRESHOLDS_FF),
                   *(("merged", divisor, "merged", REFERENCE_DIVISOR) for divisor in (20, 40, 80))]
    lines += ["", "| cut | against | amplitude at codes 0, 31, 63 (%) | phase (deg) | I(VDD), largest (%) "
              "| span of codes 0 to 63 (deg) | CPU s a µs, mean of the codes | against | beyond 0.5 % or 0.5 deg |",
              "|" + "---|" * 9]
    for netlist, divisor, reference, reference_divisor in comparisons:
        found = [cases[(netlist, divisor, code)] for code in CODES]
        base = [cases[(reference, reference_divisor, code)] for code in CODES]
        amplitude = [a["amplitude_pp_v"] / b["amplitude_pp_v"] - 1 for a, b in zip(found, base)]
        phase = [float(waveform.wrap(a["phase_deg"] - b["phase_deg"])) for a, b in zip(found, base)]
        supply = max((a["supply_a"] / b["supply_a"] - 1 for a, b in zip(found, base)), key=abs)
        span = float(waveform.wrap(phase[-1] - phase[0]))
        moves = max(map(abs, amplitude)) > LIMIT_AMPLITUDE or max(map(abs, phase)) > LIMIT_PHASE_DEG
        lines.append(f"| {netlist} T/{divisor} | {reference} T/{reference_divisor} "
                     f"| {', '.join(f'{value * 100:+.3f}' for value in amplitude)} "
                     f"| {', '.join(f'{value:+.3f}' for value in phase)} | {supply * 100:+.3f} | {span:+.3f} "
                     f"| {np.mean([entry['cost'] for entry in found]):.1f} "
                     f"| {np.mean([entry['cost'] for entry in base]):.1f} | {'yes' if moves else 'no'} |")

    lines += ["", "| netlist | MOS | rppd | cap_cmim | C elements | of them between two nets off ground |",
              "|---|---|---|---|---|---|"]
    for name, found in record["netlists"].items():
        lines.append(f"| {name} | {found['mos']} | {found['rppd']} | {found['cap_cmim']} | {found['capacitors']} "
                     f"| {found['couplings']} |")
    (BUILD / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(arguments):
    commands = {"names": lambda: print(" ".join(run_names())), "netlists": write_netlists, "run": run,
                "table": table}
    if not arguments or arguments[0] not in commands:
        raise StudyError(f"usage: study.py {'|'.join(commands)} [arguments]")
    commands[arguments[0]](*arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, pex.PexError, waveform.WaveformError) as error:
        sys.exit(f"study.py: {error}")
