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

BUILD = ROOT / "build" / "carry_steps"
LIMITS = ROOT / "signoff" / "phase_shifter.limits.toml"
ROWS = ROOT / "signoff" / "phase_shifter.toml"
PRIMITIVES = ROOT / "signoff" / "primitives.limits.toml"
DRAWN = ROOT / "design" / "primitives" / "switched_array.spice"
UNARY = HERE / "unary_array.spice"
ARRAYS = {"unary": UNARY, "binary": HERE / "binary_array.spice",
          "unary_vb": BUILD / "unary_vb_array.spice", "unary_track": DRAWN}
SUBCKTS = {"unary": "unary_array", "binary": "binary_array", "unary_vb": "unary_vb_array",
           "unary_track": "switched_array"}
LINES = {"unary": ["d0", "d1", "d2", "u0", "u1", "u2", "u3", "u4", "u5", "u6"],
         "binary": ["d0", "d1", "d2", "d3", "d4", "d5"]}
LINES["unary_vb"] = LINES["unary_track"] = LINES["unary"]
FIXED_RATIO = ("binary", "unary_vb")
# the bottom-plate bias as each array's netlist names it, seen from the deck
BIAS_NODE = {"binary": "vb", "unary_vb": "vb", "unary_track": "x1.vb"}
STEPS = [(31, 32), (15, 16), (47, 48)]
# the hand-set bias is found once, at the typical point of the primitives
HAND_SET = "tt_27_120"

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
MAX_STEP = PERIOD / 40

# tank a side, from the plan's design point
INDUCTANCE = 3.75e-9
Q = 8.0
TC1 = 3800e-6
SHUNT = 2000.0
# fixed capacitance a side, as pelac.sizing gave it for the array before the tracking bias
FIXED_F = 4.283343438215467e-13
TARGET_AMPLITUDE = 0.2
TRIAL_DRIVE = 0.55e-3

# transient windows
STEP_AT = 50e-9
AFTER_STEP = 1e-6
SETTLED = (30e-9, 50e-9)
EARLIER = (10e-9, 30e-9)
RESIDUAL = 50e-9

# quasi-static trace: points every QUASI_STEP until QUASI_SPAN time constants of the slowest line
QUASI_STEP = 2e-9
QUASI_SPAN = 7
# outside the span by more than this many LSB counts towards the duration
QUASI_THRESHOLD = 0.5
BISECTION_STEPS = 24

RAMP_EDGE = 10e-9
RAMP_FALL_AT = 3e-6
RAMP_STOP = 6e-6
RAMP_MAX_STEP = 2e-9


class StudyError(Exception):
    pass


def point_name(process, temp, vdd):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}_{round(vdd * 100)}"


def corners():
    """The block's corner points: each process corner at the temperatures and supplies of lsb_step_phase."""
    processes = tomllib.loads(LIMITS.read_text())["corner"]
    rows = [row for row in tomllib.loads(ROWS.read_text())["spec"] if row["name"] == "lsb_step_phase"]
    if len(rows) != 1 or set(rows[0].get("at", {})) != {"temp", "vdd"}:
        raise StudyError(f"{ROWS} holds no lsb_step_phase row at temperatures and supplies")
    points = {}
    for corner in processes:
        for temp in rows[0]["at"]["temp"]:
            for vdd in rows[0]["at"]["vdd"]:
                points[point_name(corner["process"], temp, vdd)] = dict(corner, temp=temp, vdd=vdd)
    return points


def hand_set_point():
    typical = {corner["name"]: corner for corner in tomllib.loads(PRIMITIVES.read_text())["corner"]}["tt"]
    return dict(typical, vdd=float(typical["vdd"]))


def point(name):
    if name == HAND_SET:
        return hand_set_point()
    found = corners()
    if name not in found:
        raise StudyError(f"{name} is not a corner point of the study")
    return found[name]


def corner_header(name):
    corner = point(name)
    return [f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
            f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]


def levels(cure, code):
    if not 0 <= code <= 63:
        raise StudyError(f"code {code} is outside 0 to 63")
    if cure.startswith("unary"):
        return [(code >> bit) & 1 for bit in range(3)] + [int((code >> 3) > unit) for unit in range(7)]
    return [(code >> bit) & 1 for bit in range(6)]


def array_instance(cure):
    lines = " ".join(LINES[cure])
    if cure in FIXED_RATIO:
        return f"X1 p n {lines} vb 0 {SUBCKTS[cure]}"
    if cure == "unary_track":
        return f"X1 p n {lines} sup 0 {SUBCKTS[cure]}"
    return f"X1 p n {lines} 0 {SUBCKTS[cure]}"


def includes(cure):
    return [f".include {ARRAYS[cure]}"]


def bias_source(cure, vdd):
    if cure == "unary_track":
        return [f"VSUP sup 0 {vdd}"]
    if cure not in FIXED_RATIO:
        return []
    return [f"VB vb 0 dc {vb_ratio(cure) * vdd:.6f}"]


def vb_ratio(cure):
    return read_run(BUILD / f"vb_{cure}" / "vb.json", cure)["ratio"]


def prepare(cure):
    if cure == "unary_vb":
        unary_vb_array()


def unary_vb_array():
    """The drawn unary array with its bottom-plate bias taken to a pin VB, written into the build."""
    text = UNARY.read_text()
    text, pins = re.subn(r"^\.subckt unary_array (.*) VSS$", r".subckt unary_vb_array \1 VB VSS",
                         text, flags=re.MULTILINE)
    text, biases = re.subn(r"^(XR[PN]\d+ B[PN]\d+) VSS (VSS rppd .*)$", r"\1 VB \2",
                           text, flags=re.MULTILINE)
    if pins != 1 or biases != 20:
        raise StudyError(f"{UNARY} no longer reads as the unary array with 20 bias rppd")
    BUILD.mkdir(parents=True, exist_ok=True)
    # parallel runs write it too, so each writes a copy and renames it into place
    scratch = BUILD / f"unary_vb_array.{os.getpid()}"
    scratch.write_text(text)
    scratch.replace(ARRAYS["unary_vb"])


def read_json(path):
    if not path.is_file():
        raise StudyError(f"{path} is missing; make runs it first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}") from None


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def inputs(cure, tank=False):
    """What a run depends on outside this folder, to catch runs of mixed versions."""
    source = {"unary": UNARY, "unary_vb": UNARY}.get(cure, ARRAYS.get(cure))
    if source is None:
        raise StudyError(f"{cure} is not an array of the study")
    found = {"array": digest(source)}
    if tank:
        found["fixed_f"] = FIXED_F
    return found


def read_run(path, cure, tank=False):
    data = read_json(path)
    if data.get("inputs") != inputs(cure, tank):
        raise StudyError(f"{path} was run on another version of the {cure} array or the tank sizing; "
                         "make runs it again")
    return data


def write_json(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")


def read_figures(log, names):
    """The figures a deck prints as "name = number"; each must appear exactly once."""
    if not log.is_file():
        raise StudyError(f"{log} is missing")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{log}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{log}: {line.strip()}")
        if match.group(1) in values:
            raise StudyError(f"{log} prints {match.group(1)} twice")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{log} prints no {', '.join(missing)}")
    return values


def run(name, deck):
    """Run a deck with ngspice in its own folder; returns the folder and the wall time in s."""
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"{init} is missing")
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment, timeout=3600)
    wall = time.perf_counter() - started
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"ngspice failed in {folder}, see run.log")
    return folder, wall


# ac probe of the array's admittance, reading back through strings because destroy clears plots
def probe(indent):
    lines = ["ac lin 1 2.4e9 2.4e9",
             "let yval = -i(vp)",
             "let cval = 2*imag(yval)/(2*pi*2.4e9)*1e15",
             "let gval = 2*real(yval)*1e3",
             'set cvs = "$&cval"',
             'set gvs = "$&gval"',
             "destroy all",
             "setplot const"]
    return [" " * indent + line for line in lines]


def set_code(cure, code, vdd, indent):
    return [" " * indent + f"alter v{line} dc = {level * vdd}"
            for line, level in zip(LINES[cure], levels(cure, code))]


def ac_sources(cure, vdd):
    return ([f"VP p 0 dc {vdd} ac 0.5", f"VN n 0 dc {vdd} ac -0.5"]
            + [f"V{line} {line} 0 dc 0" for line in LINES[cure]] + bias_source(cure, vdd))


def bisection(cure, vdd):
    """Control lines that leave in vb_v the bias at which the array reads 31.5 LSB with every gate at VDD/2."""
    return ["let low = -0.1", f"let high = {vdd / 2}",
            "let iteration = 0", f"while iteration < {BISECTION_STEPS}",
            "  let bias = (low + high)/2", "  alter vb dc = $&bias",
            *set_code(cure, 0, vdd, 2), *probe(2), "  let c0 = $cvs",
            *set_code(cure, 63, vdd, 2), *probe(2), "  let c63 = $cvs",
            *[f"  alter v{line} dc = {vdd / 2}" for line in LINES[cure]], *probe(2),
            "  let reading = 63*($cvs - c0)/(c63 - c0)",
            "  if reading > 31.5", "    let low = bias", "  else", "    let high = bias", "  end",
            "  let iteration = iteration + 1", "end",
            "let vb_v = bias", "let half_reading = reading", "print vb_v half_reading"]


def checked_bisection(folder, names=()):
    figures = read_figures(folder / "run.log", ["vb_v", "half_reading", *names])
    if abs(figures["half_reading"] - 31.5) > 0.01:
        raise StudyError(f"{folder}: the bisection ended at {figures['half_reading']} LSB, not 31.5")
    return figures


def vb(cure):
    if cure not in FIXED_RATIO:
        raise StudyError(f"{cure} has no fixed bottom-plate bias")
    prepare(cure)
    vdd = point(HAND_SET)["vdd"]
    deck = [f"carry-step study, bottom-plate bias that puts the {cure} array's half point at VDD/2",
            *corner_header(HAND_SET), f".include {ARRAYS[cure]}",
            f"VP p 0 dc {vdd} ac 0.5", f"VN n 0 dc {vdd} ac -0.5", "VB vb 0 dc 0",
            *[f"V{line} {line} 0 dc 0" for line in LINES[cure]], array_instance(cure),
            ".control", "set num_threads=1", *bisection(cure, vdd), ".endc", ".end"]
    folder, wall = run(f"vb_{cure}", deck)
    figures = checked_bisection(folder)
    write_json(folder / "vb.json", {"vb_v": figures["vb_v"], "ratio": figures["vb_v"] / vdd,
                                    "wall_s": wall, "inputs": inputs(cure)})


SINK = "@n.x1.xs.nsg13_lv_nmos"
MIRROR = "@n.x1.xd.nsg13_lv_nmos"
TRACK_FIGURES = ["supply_a", "sink_a", "sink_sat_v", "mirror_a"]


def bias(cure, *words):
    """At one corner point: the bottom plates' bias and the common gate level at which the array
    reads half its range, so V_on is their difference; for the tracking bias also its sink."""
    name = "_".join(words)
    prepare(cure)
    vdd = point(name)["vdd"]
    node = BIAS_NODE.get(cure)
    control = ["set num_threads=1", "op", f"let vb_v = {f'v({node})' if node else '0'}"]
    names = ["vb_v", "half_v"]
    if cure == "unary_track":
        control += ["let supply_a = -i(vsup)", f"let sink_a = {SINK}[ids]",
                    f"let sink_sat_v = {SINK}[vdss]", f"let mirror_a = {MIRROR}[ids]"]
        names += TRACK_FIGURES
    control += [f"print {' '.join(name for name in names if name != 'half_v')}", "destroy all", "setplot const",
                *set_code(cure, 0, vdd, 0), *probe(0), 'set c_low = "$cvs"',
                *set_code(cure, 63, vdd, 0), *probe(0), 'set c_high = "$cvs"',
                "let low = 0", f"let high = {vdd}", "let iteration = 0",
                f"while iteration < {BISECTION_STEPS}", "  let level = (low + high)/2",
                *[f"  alter v{line} dc = $&level" for line in LINES[cure]], *probe(2),
                "  let share = ($cvs - $c_low)/($c_high - $c_low)",
                "  if share > 0.5", "    let high = level", "  else", "    let low = level", "  end",
                "  let iteration = iteration + 1", "end", "let half_v = (low + high)/2", "print half_v"]
    deck = [f"carry-step study, bottom-plate bias and half point of the {cure} array at {name}",
            *corner_header(name), *includes(cure), *ac_sources(cure, vdd), array_instance(cure),
            ".control", *control, ".endc", ".end"]
    folder, wall = run(f"bias_{cure}_{name}", deck)
    figures = read_figures(folder / "run.log", names)
    write_json(folder / "bias.json", {**figures, "vdd": vdd, "von_v": figures["half_v"] - figures["vb_v"],
                                      "offset_v": figures["half_v"] - vdd / 2,
                                      "wall_s": wall, "inputs": inputs(cure)})


def ramp(cure, corner):
    prepare(cure)
    vdd = point(corner)["vdd"]
    low, high = 0.1 * vdd, 0.9 * vdd
    measures = []
    for index, line in enumerate(LINES[cure]):
        gate = f"v(x1.g{index})"
        measures += [f"meas tran rise_{line} trig {gate} val={low} rise=1 targ {gate} val={high} rise=1",
                     f"meas tran fall_{line} trig {gate} val={high} fall=1 targ {gate} val={low} fall=1"]
    names = [f"{edge}_{line}" for line in LINES[cure] for edge in ("rise", "fall")]
    deck = [f"carry-step study, gate ramps of the {cure} array at {corner}",
            *corner_header(corner), *includes(cure),
            f"VP p 0 {vdd}", f"VN n 0 {vdd}", *bias_source(cure, vdd),
            *[f"V{line} {line} 0 pulse(0 {vdd} {RAMP_EDGE} 1n 1n {RAMP_FALL_AT} 10u)" for line in LINES[cure]],
            array_instance(cure),
            ".control", "set num_threads=1", f"tran 1n {RAMP_STOP} 0 {RAMP_MAX_STEP}", *measures,
            "print " + " ".join(names), ".endc", ".end"]
    folder, wall = run(f"ramp_{cure}_{corner}", deck)
    figures = read_figures(folder / "run.log", names)
    lines = {line: {"rise_s": figures[f"rise_{line}"], "fall_s": figures[f"fall_{line}"]}
             for line in LINES[cure]}
    for line, edges in lines.items():
        if min(edges.values()) <= 0:
            raise StudyError(f"{folder}: {line} has no positive ramp")
    write_json(folder / "ramp.json", {"lines": lines, "wall_s": wall, "inputs": inputs(cure)})


def quasi(cure, corner):
    prepare(cure)
    vdd = point(corner)["vdd"]
    ramps = read_run(BUILD / f"ramp_{cure}_{corner}" / "ramp.json", cure)["lines"]
    taus = {line: {edge: value / sizing.RAMP_SPAN for edge, value in edges.items()}
            for line, edges in ramps.items()}
    slowest = max(max(edges.values()) for edges in taus.values())
    points = math.ceil(QUASI_SPAN * slowest / QUASI_STEP) + 1

    control = ["set num_threads=1"]
    for code in (0, 63):
        control += [*set_code(cure, code, vdd, 0), *probe(0), f'echo "static {code} $cvs $gvs"']
    for first, second in [pair for step in STEPS for pair in (step, step[::-1])]:
        for code in (first, second):
            control += [*set_code(cure, code, vdd, 0), *probe(0), f'echo "static {code} $cvs $gvs"']
        control += [*set_code(cure, first, vdd, 0), "let index = 0", f"while index < {points}",
                    f"  let t = index*{QUASI_STEP}"]
        for line, start, end in zip(LINES[cure], levels(cure, first), levels(cure, second)):
            if start < end:
                control.append(f"  let gate = {vdd}*(1 - exp(-t/{taus[line]['rise_s']:.6e}))")
            elif start > end:
                control.append(f"  let gate = {vdd}*exp(-t/{taus[line]['fall_s']:.6e})")
            else:
                continue
            control.append(f"  alter v{line} dc = $&gate")
        control += [*probe(2), f'  echo "trace {first} {second} $&t $cvs $gvs"',
                    "  let index = index + 1", "end"]
    deck = [f"carry-step study, quasi-static capacitance of the {cure} array along the ramps at {corner}",
            *corner_header(corner), *includes(cure), *ac_sources(cure, vdd),
            array_instance(cure), ".control", *control, ".endc", ".end"]
    folder, wall = run(f"quasi_{cure}_{corner}", deck)

    static, traces = {}, {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        fields = line.split()
        try:
            if fields[:1] == ["static"] and len(fields) == 4:
                static[int(fields[1])] = [float(fields[2]), float(fields[3])]
            elif fields[:1] == ["trace"] and len(fields) == 6:
                traces.setdefault(f"{fields[1]}_{fields[2]}", []).append([float(value) for value in fields[3:]])
            elif fields[:1] in (["static"], ["trace"]):
                raise ValueError
        except ValueError:
            raise StudyError(f"{folder}/run.log: cannot read {line.strip()!r}") from None
    codes = {0, 63} | {code for step in STEPS for code in step}
    if set(static) != codes:
        raise StudyError(f"{folder}: the log holds static codes {sorted(static)}")
    expected = {f"{a}_{b}" for step in STEPS for a, b in (step, step[::-1])}
    if set(traces) != expected or any(len(trace) != points for trace in traces.values()):
        raise StudyError(f"{folder}: the log holds {sorted(traces)} with {[len(t) for t in traces.values()]} points")
    write_json(folder / "quasi.json", {"static": static, "traces": traces, "wall_s": wall,
                                       "inputs": inputs(cure)})


def tank_deck(cure, corner, first, second, drive, stop, title):
    vdd = point(corner)["vdd"]
    resistance = 2 * math.pi * FREQUENCY * INDUCTANCE / Q
    fixed = FIXED_F
    sources = []
    for line, start, end in zip(LINES[cure], levels(cure, first), levels(cure, second)):
        if start == end:
            sources.append(f"V{line} {line} 0 {start * vdd}")
        else:
            sources.append(f"V{line} {line} 0 pulse({start * vdd} {end * vdd} {STEP_AT} 1n 1n 10u 20u)")
    return [title, *corner_header(corner), *includes(cure),
            f".model spiral r tc1={TC1} tnom=27",
            f"VDD vdd 0 {vdd}",
            f"LP vdd lp {INDUCTANCE}", f"RP lp p spiral r={resistance:.6f}",
            f"LN vdd ln {INDUCTANCE}", f"RN ln n spiral r={resistance:.6f}",
            f"RSP p vdd {SHUNT}", f"RSN n vdd {SHUNT}",
            f"CFP p 0 {fixed:.6e}", f"CFN n 0 {fixed:.6e}",
            f"IP 0 p sin(0 {drive:.6e} {FREQUENCY})", f"IN 0 n sin(0 {-drive:.6e} {FREQUENCY})",
            f"VREF ref 0 sin(0 1 {FREQUENCY})",
            *sources, *bias_source(cure, vdd), array_instance(cure),
            ".control", "set num_threads=1", "save v(p) v(n) v(ref)",
            f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
            "set wr_singlescale", "set wr_vecnames", "wrdata tank.txt v(p) v(n) v(ref)",
            ".endc", ".end"]


def fundamentals(folder, start, stop):
    vectors = waveform.read_wrdata(folder / "tank.txt")
    for name in ("time", "v(p)", "v(n)", "v(ref)"):
        if name not in vectors:
            raise StudyError(f"{folder}/tank.txt holds no {name}")
    time_s = vectors["time"]
    output = waveform.cycles(time_s, vectors["v(p)"] - vectors["v(n)"], FREQUENCY, start, stop)
    reference = waveform.cycles(time_s, vectors["v(ref)"], FREQUENCY, start, stop)
    return output.start, output.amplitude / 2, waveform.wrap(output.phase - reference.phase)


def window_mean(starts, values, window, phase=False):
    inside = (starts >= window[0] - 1e-15) & (starts + PERIOD <= window[1] + 1e-15)
    if not inside.any():
        raise StudyError(f"no whole period in {window}")
    if not phase:
        return float(np.mean(values[inside]))
    reference = values[inside][0]
    return float(waveform.wrap(reference + np.mean(waveform.wrap(values[inside] - reference))))


def drive():
    folder, wall = run("drive", tank_deck("unary", HAND_SET, 31, 31, TRIAL_DRIVE, STEP_AT,
                                          "carry-step study, tank at code 31 for the drive current"))
    starts, amplitude, _ = fundamentals(folder, 0.0, STEP_AT)
    settled = window_mean(starts, amplitude, SETTLED)
    write_json(folder / "drive.json", {"trial_a": TRIAL_DRIVE, "trial_amplitude_v": settled,
                                       "drive_a": TRIAL_DRIVE * TARGET_AMPLITUDE / settled, "wall_s": wall,
                                       "inputs": inputs("unary", tank=True)})


def tank(cure, *words):
    """Arguments: the cure, the corner point and the two codes, as make splits its stem at every _."""
    if len(words) < 3:
        raise StudyError("tank takes a cure, a corner point and two codes")
    corner, first, second = "_".join(words[:-2]), int(words[-2]), int(words[-1])
    prepare(cure)
    current = read_run(BUILD / "drive" / "drive.json", "unary", tank=True)["drive_a"]
    stop = STEP_AT + AFTER_STEP
    name = f"tank_{cure}_{corner}_{first}_{second}"
    folder, wall = run(name, tank_deck(cure, corner, first, second, current, stop,
                                       f"carry-step study, {cure} array in the tank at {corner}, "
                                       f"code {first} to {second}"))
    starts, amplitude, phase = fundamentals(folder, 0.0, stop)
    settled_phase = window_mean(starts, phase, SETTLED, phase=True)
    after = starts >= STEP_AT - 1e-15
    write_json(folder / "tank.json", {
        "settled_phase_deg": settled_phase,
        "settled_amplitude_v": window_mean(starts, amplitude, SETTLED),
        "drift_deg": float(waveform.wrap(settled_phase - window_mean(starts, phase, EARLIER, phase=True))),
        "end_phase_deg": window_mean(starts, phase, (stop - RESIDUAL, stop), phase=True),
        "end_amplitude_v": window_mean(starts, amplitude, (stop - RESIDUAL, stop)),
        "start_s": starts[after].tolist(), "amplitude_v": amplitude[after].tolist(),
        "phase_deg": phase[after].tolist(),
        "wall_s": wall, "simulated_us": stop * 1e6, "inputs": inputs(cure, tank=True)})
    # the waveform is large and read once
    (folder / "tank.txt").unlink()


def device_counts(path, subckt):
    """Instances of the subcircuit by the kit's device, from a netlist file."""
    counts = {"mos": 0, "rppd": 0, "cap_cmim": 0, "other": 0}
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == subckt
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        names = [field for field in fields[1:] if "=" not in field]
        model = names[-1].lower() if names else ""
        if model.startswith("sg13_lv_") or model.startswith("sg13_hv_"):
            counts["mos"] += 1
        elif model in ("rppd", "cap_cmim"):
            counts[model] += 1
        else:
            counts["other"] += 1
    return counts


def points():
    print(" ".join(corners()))


def main(arguments):
    commands = {"points": points, "vb": vb, "bias": bias, "ramp": ramp, "quasi": quasi, "drive": drive,
                "tank": tank}
    if not arguments or arguments[0] not in commands:
        raise StudyError(f"usage: study.py {'|'.join(commands)} [arguments]")
    commands[arguments[0]](*arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, waveform.WaveformError) as error:
        sys.exit(f"study.py: {error}")
