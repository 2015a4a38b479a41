import csv
import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from pelac import sizing, waveform

BUILD = ROOT / "build" / "core_open_loop"
LIMITS = ROOT / "signoff" / "phase_shifter.limits.toml"
DRIVER = ROOT / "design" / "phase_shifter" / "pa_driver.spice"
NETLISTS = {"schematic": ROOT / "design" / "phase_shifter" / "core.spice",
            "extracted": ROOT / "build" / "pex" / "core.spice"}
# the extraction brings the spiral's capacitance, so its runs take the model without it
SPIRALS = {"schematic": ROOT / "design" / "primitives" / "inductor3_full.spice",
           "extracted": ROOT / "design" / "primitives" / "inductor3_lr.spice"}
PORTS = ["INP", "INN", "OUTP", "OUTN", "TAIL", "D0", "D1", "D2", "U0", "U1", "U2", "U3", "U4", "U5", "U6",
         "VDD", "VSS"]
BENCH_NODES = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "TAIL": "tail", "VDD": "vdd",
               "VSS": "0"}
LINES = ["d0", "d1", "d2", "u0", "u1", "u2", "u3", "u4", "u5", "u6"]
GATES = ("ga", "gb")
CODES = range(64)

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
MAX_STEP = PERIOD / 40
INPUT_PEAK = 0.2
TARGET_PP = 0.8
DRIVER_SUPPLY = 1.2
DRIVER_BIAS = 0.55
# the detector's drain-bias load of R-7, an ideal study-only element
DETECTOR_LOAD = 4000.0

# reference point and the low-Q case of DR-13
REFERENCE = "tt_27_120"
LOW_Q_TEMPERATURE = 125.0
LOW_Q_VDD = 1.2
CAP_FACTORS = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# search runs read the last 24 periods, the measured run compares its last two windows of 48
SEARCH_STOP = 40e-9
SEARCH_WINDOW = (30e-9, 40e-9)
MEASURED_STOP = 60e-9
MEASURED_WINDOW = (40e-9, 60e-9)
EARLIER_WINDOW = (20e-9, 40e-9)
SEARCH_RUNS = 8
SEARCH_TOLERANCE = 0.003
MEASURED_TOLERANCE = 0.01
DRIFT_AMPLITUDE = 0.005
DRIFT_PHASE_DEG = 0.2
CURRENT_RANGE = (0.05e-3, 10e-3)
# the pair's mean channel currents must add up to the tail current, a check on how they are read
PAIR_TOLERANCE = 0.02
# the next code's guess stays within this factor of the last code's current
GUESS_SPAN = 1.25
METHOD = {"max_step_s": MAX_STEP, "search": [SEARCH_STOP, *SEARCH_WINDOW, SEARCH_TOLERANCE],
          "measured": [MEASURED_STOP, *MEASURED_WINDOW, *EARLIER_WINDOW, MEASURED_TOLERANCE],
          "input_peak_v": INPUT_PEAK, "target_vpp": TARGET_PP, "driver": [DRIVER_SUPPLY, DRIVER_BIAS],
          "load_ohm": DETECTOR_LOAD, "impedance": "fundamental over the pair's differential fundamental"}
# a sizing figure more than this far from ngspice is a listed miss
MISS = 0.10


class StudyError(Exception):
    pass


def point_name(process, temp, vdd):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}_{round(vdd * 100)}"


def points():
    """The twelve corner points of the phase_range row, the reference, and the low-Q cases of DR-13."""
    limits = tomllib.loads(LIMITS.read_text())
    processes = limits["corner"]
    rows = [row for row in limits["spec"] if row["name"] == "phase_range"]
    if len(rows) != 1 or set(rows[0].get("at", {})) != {"temp", "vdd"}:
        raise StudyError(f"{LIMITS} holds no phase_range row at temperatures and supplies")
    found = {}
    for corner in processes:
        for temp in rows[0]["at"]["temp"]:
            for vdd in rows[0]["at"]["vdd"]:
                found[point_name(corner["process"], temp, vdd)] = {
                    "process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                    "temp": float(temp), "vdd": float(vdd), "resistance_factor": 1.0, "load": False}
    typical = [corner for corner in processes if corner["name"] == "tt"]
    if len(typical) != 1:
        raise StudyError(f"{LIMITS} holds no single tt corner")
    reference = {"process": "tt", "res": "typ", "cap": "typ", "temp": float(typical[0]["temp"]),
                 "vdd": float(typical[0]["vdd"]), "resistance_factor": 1.0, "load": False}
    if point_name("tt", reference["temp"], reference["vdd"]) != REFERENCE:
        raise StudyError(f"the tt corner of {LIMITS} is no longer {REFERENCE}")
    found[REFERENCE] = reference
    found[f"{REFERENCE}_load"] = dict(reference, load=True)
    for cap in ("wcs", "bcs"):
        low_q = {"process": "tt", "res": "typ", "cap": cap, "temp": LOW_Q_TEMPERATURE, "vdd": LOW_Q_VDD,
                 "resistance_factor": sizing.LOW_Q_RESISTANCE, "load": False}
        found[f"low_q_{cap}"] = low_q
        found[f"low_q_{cap}_load"] = dict(low_q, load=True)
    return found


def point(name):
    found = points()
    if name not in found:
        raise StudyError(f"{name} is not a point of the study")
    return found[name]


def levels(code):
    if code not in CODES:
        raise StudyError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(3)] + [int(unit < code >> 3) for unit in range(7)]


def logical_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def netlist_file(netlist):
    if netlist not in NETLISTS:
        raise StudyError(f"netlist must be one of {', '.join(NETLISTS)}, got {netlist!r}")
    path = NETLISTS[netlist]
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path


def core_ports(path):
    headers = [line.split()[2:] for line in logical_lines(path)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "core"]
    if len(headers) != 1:
        raise StudyError(f"{path} holds {len(headers)} .subckt core")
    ports = [port for port in headers[0] if "=" not in port]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise StudyError(f"{path}: core has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports


def gate_nodes(netlist, path):
    """The pair's gate nets as ngspice names them; an extraction keeps them only if they are labelled."""
    if netlist == "schematic":
        return [f"x1.{gate}" for gate in GATES]
    given = os.environ.get("GATES", "").split()
    if given:
        if len(given) != 2:
            raise StudyError(f"GATES names {len(given)} nets, not the two gates")
        return given
    words = {word.lower() for line in logical_lines(path) for word in line.split()}
    if not set(GATES) <= words:
        raise StudyError(f"{path} names no nets {' and '.join(GATES)}; "
                         "give the pair's gates as GATES='x1.<net> x1.<net>'")
    return [f"x1.{gate}" for gate in GATES]


def pair_devices(netlist, path):
    """The pair's devices as ngspice names them, each with the sign of its channel current into its output.

    The kit's PSP gives ids positive whichever way round a device is drawn, so the sign is one.
    """
    if netlist == "schematic":
        return [("x1.xm1", 1, "OUTN"), ("x1.xm2", 1, "OUTP")]
    found, inside = [], False
    for line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() == "sg13_lv_nmos":
            drain, source = words[1].upper(), words[3].upper()
            for output in ("OUTN", "OUTP"):
                if (drain, source) == (output, "TAIL"):
                    found.append((f"x1.{words[0].lower()}", 1, output))
                elif (drain, source) == ("TAIL", output):
                    found.append((f"x1.{words[0].lower()}", 1, output))
    if {output for *_, output in found} != {"OUTN", "OUTP"}:
        raise StudyError(f"{path} holds no pair devices from TAIL to OUTN and OUTP")
    return found


def channel(device):
    return f"@n.{device}.nsg13_lv_nmos[ids]"


def instance(path):
    nodes = []
    for port in core_ports(path):
        upper = port.upper()
        nodes.append(BENCH_NODES.get(upper, upper.lower()))
    return f"X1 {' '.join(nodes)} core"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def inputs(netlist, core=None, spiral=None, driver=None):
    """What a run depends on outside this folder, to catch runs of mixed versions."""
    return {"netlist": digest(core or netlist_file(netlist)), "spiral": digest(spiral or SPIRALS[netlist]),
            "driver": digest(driver or DRIVER), "method": METHOD}


def low_q_spiral(source, folder):
    """A copy of the spiral model with each series resistance scaled to the low-Q case."""
    count = 0
    lines = [f"* the spiral model with each R {sizing.LOW_Q_RESISTANCE} times its value, the low-Q case of DR-13"]
    for line in source.read_text().splitlines():
        match = re.fullmatch(r"(R\w+\s+\S+\s+\S+\s+)([-+0-9.eE]+)(\s.*)?", line)
        if match:
            value = float(match.group(2)) * sizing.LOW_Q_RESISTANCE
            line = f"{match.group(1)}{value:.8g}{match.group(3) or ''}"
            count += 1
        lines.append(line)
    if count != 3:
        raise StudyError(f"{source} holds {count} resistors, not the spiral's three")
    path = folder / "inductor3_low_q.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclasses.dataclass
class Worker:
    """One point's run folder, which every run of that point uses in turn, with its own copies of the
    netlists, taken once so that a netlist rewritten during the point cannot mix two versions."""
    netlist: str
    name: str
    folder: Path
    core: Path
    spiral: Path
    driver: Path
    inputs: dict
    gates: list
    pair: list
    runs: int = 0
    simulated_s: float = 0.0
    ngspice_s: float = 0.0


def worker(netlist, name):
    corner = point(name)
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"{init} is missing")
    folder = BUILD / netlist / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    core = Path(shutil.copy(netlist_file(netlist), folder / "core.spice"))
    driver = Path(shutil.copy(DRIVER, folder / "pa_driver.spice"))
    spiral = Path(shutil.copy(SPIRALS[netlist], folder / "inductor3.spice"))
    found = inputs(netlist, core, spiral, driver)
    if corner["resistance_factor"] != 1.0:
        if corner["resistance_factor"] != sizing.LOW_Q_RESISTANCE:
            raise StudyError(f"{name} asks for a spiral resistance factor of {corner['resistance_factor']}")
        spiral = low_q_spiral(spiral, folder)
    return Worker(netlist, name, folder, core, spiral, driver, found, gate_nodes(netlist, core),
                  pair_devices(netlist, core))


def deck(work, code, current, stop, impedance):
    corner = point(work.name)
    vdd = corner["vdd"]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    vectors = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(tail)", *(f"v({gate})" for gate in work.gates)]
    if impedance:
        vectors += [channel(device) for device, *_ in work.pair]
    lines = [f"core open-loop study, {work.netlist} netlist at {work.name}, code {code}",
             f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner['res']}",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
             f".temp {corner['temp']:g}",
             f".include {work.spiral.name}", f".include {work.core.name}", f".include {work.driver.name}",
             f"VDD vdd 0 {vdd}", f"VPA vddpa 0 {DRIVER_SUPPLY}", f"VBPA vbpa 0 {DRIVER_BIAS}",
             f"VIP inp 0 dc 0 sin(0 {INPUT_PEAK} {FREQUENCY:g} 0 0 0)",
             f"VIN inn 0 dc 0 sin(0 {INPUT_PEAK} {FREQUENCY:g} 0 0 180)",
             f"IT tail 0 dc {current:.6e}",
             "IZ outn outp dc 0 ac 1",
             *[f"V{line} {line} 0 {level * vdd:g}" for line, level in zip(LINES, levels(code))],
             instance(work.core),
             "XPA outp outn drp drn vddpa vbpa 0 pa_driver"]
    if corner["load"]:
        lines.append(f"RLOAD outp outn {DETECTOR_LOAD:g}")
    lines += [".control", "set num_threads=1", "option noinit"]
    if impedance:
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let zd = v(outp) - v(outn)",
                  "let impedance_ohm = mag(zd)", "let impedance_deg = 180/pi*ph(zd)",
                  "print impedance_ohm impedance_deg", "destroy all"]
    lines += [f"save {' '.join(vectors)}", f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return lines


# ngspice exits 0 after an error in its control block, so its log is read as well; a singular
# matrix in the first try at the operating point is only a warning before gmin stepping
FAILURES = re.compile(r"\berror\b|timestep too small|aborted|\bfailed\b|iteration limit",
                      re.IGNORECASE | re.MULTILINE)


def run(work, code, current, stop, impedance=False):
    folder = work.folder
    for stale in ("wave.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text("\n".join(deck(work, code, current, stop, impedance)) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    work.ngspice_s += time.perf_counter() - started
    work.runs += 1
    work.simulated_s += stop
    text = (folder / "run.log").read_text(errors="replace")
    failure = FAILURES.search(text)
    if result.returncode != 0 or failure:
        found = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise StudyError(f"ngspice failed in {folder} at code {code} ({found}), see run.log")
    return text


def read_figures(text, names, where):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value) or match.group(1) in values:
            raise StudyError(f"{where}: {line.strip()!r} is not finite or printed twice")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{where} prints no {', '.join(missing)}")
    return values


def mean_phase(values):
    reference = values[0]
    return float(waveform.wrap(reference + np.mean(waveform.wrap(values - reference))))


def window_mean(time_s, values, window):
    count = math.floor((window[1] - window[0]) / PERIOD + 1e-6)
    grid = window[0] + np.arange(count * waveform.SAMPLES) * PERIOD / waveform.SAMPLES
    return float(np.mean(np.interp(grid, time_s, values)))


def read_wave(work):
    vectors = waveform.read_wrdata(work.folder / "wave.txt")
    for name in ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(tail)", *(f"v({gate})" for gate in work.gates)]:
        if name not in vectors:
            raise StudyError(f"{work.folder}/wave.txt holds no {name}")
    return vectors


def fundamental(vectors, window):
    """Differential amplitude peak to peak and phase against the input over a window of whole periods."""
    time_s = vectors["time"]
    output = waveform.cycles(time_s, vectors["v(outp)"] - vectors["v(outn)"], FREQUENCY, *window)
    source = waveform.cycles(time_s, vectors["v(inp)"] - vectors["v(inn)"], FREQUENCY, *window)
    return 2 * float(np.mean(output.amplitude)), mean_phase(waveform.wrap(output.phase - source.phase))


def next_current(history):
    current, amplitude = history[-1]
    guess = current * TARGET_PP / amplitude
    if len(history) >= 2:
        (first, first_amplitude), (second, second_amplitude) = history[-2:]
        if second != first and (second_amplitude - first_amplitude) / (second - first) > 0:
            secant = second + (TARGET_PP - second_amplitude) * (second - first) / (second_amplitude - first_amplitude)
            if guess / 2 < secant < 2 * guess:
                guess = secant
    return min(max(guess, CURRENT_RANGE[0]), CURRENT_RANGE[1])


def note(work, line):
    with open(work.folder / "runs.txt", "a") as log:
        log.write(line + "\n")


def search(work, code, guess):
    """Short runs until the swing is within SEARCH_TOLERANCE of 0.8 Vpp; the tail current and its history."""
    history = []
    current = guess
    for _ in range(SEARCH_RUNS):
        run(work, code, current, SEARCH_STOP)
        amplitude, phase = fundamental(read_wave(work), SEARCH_WINDOW)
        note(work, f"search {code} {current:.6e} {amplitude:.6f} {phase:.4f}")
        history.append([current, amplitude])
        if abs(amplitude / TARGET_PP - 1) <= SEARCH_TOLERANCE:
            return current, history
        current = next_current(history)
    raise StudyError(f"{work.name}, code {code}: no tail current for {TARGET_PP} Vpp in {SEARCH_RUNS} runs "
                     f"(current, Vpp: {history})")


def pair_current(work, vectors):
    """Fundamental of the differential current that the pair's channels draw from the tank, into OUTN less
    into OUTP, over two: the current that a differential source across the outputs would carry."""
    difference = 0.0
    for device, sign, output in work.pair:
        name = channel(device)
        if name not in vectors:
            raise StudyError(f"{work.folder}/wave.txt holds no {name}")
        difference = difference + sign * (1 if output == "OUTN" else -1) * vectors[name]
    return difference / 2


def measure(work, code, current):
    text = run(work, code, current, MEASURED_STOP, impedance=True)
    figures = read_figures(text, ["impedance_ohm", "impedance_deg"], f"{work.folder}/run.log")
    vectors = read_wave(work)
    amplitude, phase = fundamental(vectors, MEASURED_WINDOW)
    earlier_amplitude, earlier_phase = fundamental(vectors, EARLIER_WINDOW)
    note(work, f"measured {code} {current:.6e} {amplitude:.6f} {phase:.4f}")
    where = f"{work.name}, code {code}"
    if abs(amplitude / TARGET_PP - 1) > MEASURED_TOLERANCE:
        raise StudyError(f"{where}: the measured run reads {amplitude:.4f} Vpp at {current * 1e3:.4f} mA")
    drift_amplitude = amplitude / earlier_amplitude - 1
    drift_phase = float(waveform.wrap(phase - earlier_phase))
    if abs(drift_amplitude) > DRIFT_AMPLITUDE or abs(drift_phase) > DRIFT_PHASE_DEG:
        raise StudyError(f"{where}: not settled, {drift_amplitude * 100:.2f} % and {drift_phase:.3f} deg "
                         "between the last two windows")
    time_s = vectors["time"]
    common = (vectors["v(outp)"] + vectors["v(outn)"]) / 2
    second = waveform.cycles(time_s, common, 2 * FREQUENCY, *MEASURED_WINDOW)
    gates = [window_mean(time_s, vectors[f"v({gate})"], MEASURED_WINDOW) for gate in work.gates]
    drive = waveform.cycles(time_s, pair_current(work, vectors), FREQUENCY, *MEASURED_WINDOW)
    output = waveform.cycles(time_s, vectors["v(outp)"] - vectors["v(outn)"], FREQUENCY, *MEASURED_WINDOW)
    drive_a = float(np.mean(drive.amplitude))
    carried = sum(window_mean(time_s, vectors[channel(device)], MEASURED_WINDOW) for device, *_ in work.pair)
    if abs(carried / current - 1) > PAIR_TOLERANCE:
        raise StudyError(f"{where}: the pair's channels carry {carried * 1e3:.4f} mA of {current * 1e3:.4f} mA")
    return {"code": code, "current_a": current, "amplitude_pp_v": amplitude, "phase_deg": phase,
            "drift_amplitude": drift_amplitude, "drift_phase_deg": drift_phase,
            "common_mode_2f_v": float(np.mean(second.amplitude)),
            "tail_v": window_mean(time_s, vectors["v(tail)"], MEASURED_WINDOW), "gate_v": float(np.mean(gates)),
            "ac_impedance_ohm": figures["impedance_ohm"], "ac_impedance_deg": figures["impedance_deg"],
            "drive_a": drive_a, "impedance_ohm": amplitude / 2 / drive_a,
            "impedance_deg": mean_phase(waveform.wrap(output.phase - drive.phase)),
            "efficiency": drive_a / current}


def sized_tank():
    return sizing.size_tank(array_off=sizing.SWITCHED_OFF_F)


def model_tank(corner):
    """pelac.sizing's tank at a point: its shunt only where the point holds the detector's load."""
    tank = sized_tank()
    return tank if corner["load"] else dataclasses.replace(tank, shunt=math.inf)


def model_arguments(corner):
    return {"temperature": corner["temp"], "cap_factor": CAP_FACTORS[corner["cap"]],
            "resistance_factor": corner["resistance_factor"]}


def model_current(corner, code):
    return sizing.tail_current(model_tank(corner), code, peak=TARGET_PP / 2, **model_arguments(corner))


def run_point(netlist, name):
    started = time.perf_counter()
    corner = point(name)
    work = worker(netlist, name)
    codes, searches = [], []
    for code in CODES:
        if code == 0:
            guess = model_current(corner, 0)
        else:
            last = codes[-1]["current_a"]
            guess = last if code == 1 else 2 * last - codes[-2]["current_a"]
            guess = min(max(guess, last / GUESS_SPAN), last * GUESS_SPAN)
        current, history = search(work, code, guess)
        searches.append(history)
        codes.append(measure(work, code, current))
    (work.folder / "wave.txt").unlink()
    record = {"point": name, "corner": corner, "netlist": netlist, "inputs": work.inputs, "codes": codes,
              "searches": searches, "runs": work.runs, "simulated_s": work.simulated_s,
              "ngspice_s": work.ngspice_s, "wall_s": time.perf_counter() - started,
              "date": datetime.date.today().isoformat(),
              "command": f"make NETLIST={netlist} (study.py point {netlist} {name})"}
    (work.folder / "point.json").write_text(json.dumps(record, indent=1) + "\n")


def read_point(netlist, name):
    path = BUILD / netlist / name / "point.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; make runs it first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}") from None
    if record.get("inputs") != inputs(netlist):
        raise StudyError(f"{path} was run on another version of the netlist, models or study; make runs it again")
    if [entry["code"] for entry in record["codes"]] != list(CODES):
        raise StudyError(f"{path} does not hold every code once")
    return record


def resonant_code(angles):
    """The code, between two codes, at which the tank's angle passes zero downwards."""
    for code in CODES[:-1]:
        if angles[code] >= 0 > angles[code + 1]:
            return code + angles[code] / (angles[code] - angles[code + 1])
    return None


def summary(record):
    codes = record["codes"]
    phases = np.array([entry["phase_deg"] for entry in codes])
    relative = waveform.wrap(phases - phases[0])
    currents = [entry["current_a"] for entry in codes]
    worst = int(np.argmax(currents))
    least = int(np.argmin(currents))
    common = [entry["common_mode_2f_v"] for entry in codes]
    impedances = [entry["impedance_ohm"] for entry in codes]
    return {"range_deg": float(relative.max() - relative.min()), "relative_deg": relative.tolist(),
            "code0_deg": phases[0], "code63_deg": phases[63], "worst": worst, "least": least,
            "worst_a": currents[worst], "least_a": currents[least],
            "common0_v": common[0], "common63_v": common[63], "common_max_v": max(common),
            "common_max_code": int(np.argmax(common)), "tail_v": codes[worst]["tail_v"],
            "gate_v": codes[worst]["gate_v"], "impedance_ohm": impedances[worst],
            "efficiency": codes[worst]["efficiency"], "peak_ohm": max(impedances),
            "resonant_code": resonant_code([entry["impedance_deg"] for entry in codes])}


def model_summary(corner):
    tank = model_tank(corner)
    arguments = model_arguments(corner)
    parallel_l, parallel_r = sizing.half_tank(tank.frequency, tank.inductance, tank.q, tank.tc1, tank.shunt,
                                              corner["temp"], corner["resistance_factor"])
    phases = [sizing.phase(sizing.side_capacitance(tank, code, arguments["cap_factor"]), tank.frequency,
                           parallel_l, parallel_r) for code in CODES]
    currents = [sizing.tail_current(tank, code, peak=TARGET_PP / 2, **arguments) for code in CODES]
    worst = int(np.argmax(currents))
    return {"range_deg": sizing.phase_range(tank, **arguments), "currents_a": currents, "worst": worst,
            "worst_a": currents[worst], "resonant_code": resonant_code(phases),
            "peak_ohm": TARGET_PP / 2 / (sizing.PULSE_EFFICIENCY * min(currents))}


def difference(ngspice, model):
    return (ngspice - model) / model


def code_text(code):
    return "none" if code is None else f"{code:.1f}"


def table(netlist):
    names = list(points())
    records = {name: read_point(netlist, name) for name in names}
    summaries = {name: summary(record) for name, record in records.items()}
    models = {name: model_summary(point(name)) for name in names}
    versions = {json.dumps(record["inputs"], sort_keys=True) for record in records.values()}
    if len(versions) != 1:
        raise StudyError("the points were run on different versions of the netlists")
    found_inputs = next(iter(records.values()))["inputs"]

    lines = [f"Core open-loop study, {netlist} netlist (core {found_inputs['netlist']}, spiral "
             f"{found_inputs['spiral']}, driver {found_inputs['driver']}, first 16 hex of sha256). Runs: "
             + ", ".join(sorted({f"{record['date']} ({record['command'].split(' (')[0]})" for record in records.values()}))
             + ".", "",
             "| point | range (deg) | code 0 (deg) | code 63 (deg) | worst I_T (mA) | at code | least I_T (mA) "
             "| at code | abs Z at worst (ohm) | eta at worst | CM 4.8 GHz code 0 (mV) | code 63 (mV) | largest (mV) "
             "| at code | V(TAIL) at worst (mV) | gate at worst (mV) |",
             "|" + "---|" * 16]
    for name in names:
        found = summaries[name]
        lines.append(f"| {name} | {found['range_deg']:.2f} | {found['code0_deg']:.2f} | {found['code63_deg']:.2f} "
                     f"| {found['worst_a'] * 1e3:.3f} | {found['worst']} | {found['least_a'] * 1e3:.3f} "
                     f"| {found['least']} | {found['impedance_ohm']:.1f} | {found['efficiency']:.3f} "
                     f"| {found['common0_v'] * 1e3:.2f} | {found['common63_v'] * 1e3:.2f} "
                     f"| {found['common_max_v'] * 1e3:.2f} | {found['common_max_code']} "
                     f"| {found['tail_v'] * 1e3:.1f} | {found['gate_v'] * 1e3:.1f} |")

    lines += ["", "pelac.sizing against ngspice: the sized tank with its 4 kohm shunt at the points that hold the "
              "detector's load and without it elsewhere, tail_current at 0.4 V peak; differences are ngspice's "
              "over the sizing's.", "",
              "| point | sizing range (deg) | difference (%) | sizing worst I_T (mA) | at code | difference (%) "
              "| largest difference over codes (%) | at code | resonant code, sizing | ngspice "
              "| largest abs Z_d, sizing (ohm) | ngspice |",
              "|" + "---|" * 12]
    misses = []
    for name in names:
        found, model, record = summaries[name], models[name], records[name]
        range_difference = difference(found["range_deg"], model["range_deg"])
        current_difference = difference(found["worst_a"], model["worst_a"])
        by_code = [difference(entry["current_a"], model["currents_a"][entry["code"]]) for entry in record["codes"]]
        largest = int(np.argmax(np.abs(by_code)))
        lines.append(f"| {name} | {model['range_deg']:.2f} | {range_difference * 100:+.1f} "
                     f"| {model['worst_a'] * 1e3:.3f} | {model['worst']} | {current_difference * 100:+.1f} "
                     f"| {by_code[largest] * 100:+.1f} | {largest} | {code_text(model['resonant_code'])} "
                     f"| {code_text(found['resonant_code'])} | {model['peak_ohm']:.0f} | {found['peak_ohm']:.0f} |")
        if abs(range_difference) > MISS:
            misses.append(f"{name}: range {found['range_deg']:.2f} deg against {model['range_deg']:.2f}")
        if abs(current_difference) > MISS:
            misses.append(f"{name}: worst tail current {found['worst_a'] * 1e3:.3f} mA against "
                          f"{model['worst_a'] * 1e3:.3f}")
    lines += ["", "Misses over 10 %: " + ("; ".join(misses) + "." if misses else "none.")]

    cost = [record["ngspice_s"] / (record["simulated_s"] * 1e6) for record in records.values()]
    lines += ["", f"{sum(record['runs'] for record in records.values())} ngspice runs, "
              f"{sum(record['simulated_s'] for record in records.values()) * 1e6:.2f} simulated us, "
              f"{sum(record['wall_s'] for record in records.values()) / 3600:.2f} h of worker time; "
              f"{min(cost):.1f} to {max(cost):.1f} s a simulated us with start-up "
              f"(median {float(np.median(cost)):.1f})."]
    folder = BUILD / netlist
    (folder / "tables.md").write_text("\n".join(lines) + "\n")

    with open(folder / "codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "code", "current_ma", "amplitude_vpp", "phase_deg", "relative_deg",
                         "impedance_ohm", "impedance_deg", "ac_impedance_ohm", "ac_impedance_deg", "efficiency",
                         "common_mode_2f_mv", "tail_mv", "gate_mv",
                         "sizing_current_ma", "search_runs"])
        for name in names:
            record, found, model = records[name], summaries[name], models[name]
            for entry, relative, history in zip(record["codes"], found["relative_deg"], record["searches"]):
                writer.writerow([name, entry["code"], f"{entry['current_a'] * 1e3:.5f}",
                                 f"{entry['amplitude_pp_v']:.5f}", f"{entry['phase_deg']:.4f}", f"{relative:.4f}",
                                 f"{entry['impedance_ohm']:.3f}", f"{entry['impedance_deg']:.3f}",
                                 f"{entry['ac_impedance_ohm']:.3f}", f"{entry['ac_impedance_deg']:.3f}",
                                 f"{entry['efficiency']:.4f}", f"{entry['common_mode_2f_v'] * 1e3:.4f}",
                                 f"{entry['tail_v'] * 1e3:.2f}", f"{entry['gate_v'] * 1e3:.2f}",
                                 f"{model['currents_a'][entry['code']] * 1e3:.5f}", len(history)])
    print("\n".join(lines))


def main(arguments):
    commands = {"points": lambda: print(" ".join(points())), "point": run_point, "table": table}
    if not arguments or arguments[0] not in commands:
        raise StudyError(f"usage: study.py {'|'.join(commands)} [arguments]")
    commands[arguments[0]](*arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, waveform.WaveformError) as error:
        sys.exit(f"study.py: {error}")
