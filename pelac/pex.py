import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

TIME_OUT_S = 600
RUN_ROOT = Path("build/kpex")
# kpex runs of spirals opened for their winding, one folder for each set of sizes
WINDING_FOLDER = "winding"
ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / ".venv-pex"
LAUNCHER = Path(__file__).resolve().with_name("kpex_kit.py")

# kit devices that kpex writes, with their count of nodes
KIT_NODES = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "cap_cmim": 2, "cap_rfcmim": 3, "rppd": 3, "rsil": 3, "rhigh": 3,
    "inductor2": 3, "inductor3": 4,
}
SUBSTRATE = "sub!"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


class PexError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise PexError(f"'{text}' is no number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise PexError(f"line {line_number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))
    return [(line_number, line.strip()) for line_number, line in lines if line.strip() and not line.lstrip().startswith("*")]


def schematic_ports(text, cell):
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise PexError(f".subckt {cell} has no ports")
            return ports
    raise PexError(f"the schematic has no .subckt {cell}")


def net_name(word):
    # the writer escapes a net that KLayout named itself, such as \$12
    return word.replace("\\", "")


def read_netlist(text, cell, source="kpex's netlist"):
    """Ports, kit devices and capacitors of kpex's .SUBCKT, with the nets as kpex names them."""
    header, end, devices, capacitors = None, None, [], []
    for line_number, line in logical_lines(text):
        words = line.split()
        where = f"{source}, line {line_number}"
        if end is not None:
            raise PexError(f"{where}: '{line[:60]}' after .ENDS")
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise PexError(f"{where}: a second .SUBCKT")
            if len(words) < 2 or words[1].lower() != cell.lower():
                raise PexError(f"{where}: .SUBCKT is not {cell}")
            header = [net_name(word) for word in words[2:]]
        elif keyword == ".ends":
            if header is None or (len(words) > 1 and words[1].lower() != cell.lower()):
                raise PexError(f"{where}: .ENDS does not close .SUBCKT {cell}")
            end = line_number
        elif header is None:
            raise PexError(f"{where}: '{line[:60]}' before .SUBCKT {cell}")
        elif keyword.startswith("x"):
            count = sum("=" not in word for word in words[1:])
            nodes, model, sizes = words[1:count], words[count].lower(), words[count + 1:]
            if model not in KIT_NODES:
                raise PexError(f"{where}: '{model}' is no kit device known here")
            if len(nodes) != KIT_NODES[model] or any("=" not in size for size in sizes):
                raise PexError(f"{where}: cannot read '{line[:80]}'")
            for size in sizes:
                number(size.split("=", 1)[1])
            devices.append(([net_name(node) for node in nodes], model, sizes))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise PexError(f"{where}: cannot read '{line[:80]}'")
            farads = number(words[3])
            if not 0 < farads < 1e-9:
                raise PexError(f"{where}: capacitance {words[3]} is out of range")
            capacitors.append((net_name(words[1]), net_name(words[2]), farads))
        else:
            raise PexError(f"{where}: cannot read '{line[:80]}'")
    if header is None or end is None:
        raise PexError(f"{source} has no complete .SUBCKT {cell} ... .ENDS")
    if not capacitors:
        raise PexError(f"{source} holds no capacitance")
    return header, devices, capacitors


def inductor_sizes(sizes, where="inductor3"):
    """Turns, width, spacing and outer diameter in um of an inductor3 line's sizes."""
    values = {}
    for size in sizes:
        key, value = size.split("=", 1)
        values[key.lower()] = number(value)
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in values]
    if missing:
        raise PexError(f"{where} has no {' or '.join(missing)}")
    turns = values["nr_r"]
    if turns != round(turns) or turns < 1:
        raise PexError(f"{where} has nr_r={turns:g}, not a whole number of turns")
    # the deck reads the sizes back to a few nm, and the primitive draws on a 10 nm step
    width, spacing, opening = (round(values[key] * 1e6, 2) for key in ("w", "s", "d"))
    turns = int(round(turns))
    outer = round(opening + 2 * turns * width + 2 * (turns - 1) * spacing, 2)
    return turns, width, spacing, outer


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def size_values(sizes):
    values = {}
    for size in sizes:
        key, value = size.split("=", 1)
        values[key.lower()] = number(value)
    return values


def merge_parallel(devices):
    """Equal MOS fingers, and equal cap_cmim, on the same nets as one instance with m.

    kpex writes every finger and every capacitor unit as a device of its own, and ngspice's
    time goes with the count of instances. The kit's model treats one finger of m the same as
    a finger of its own, whereas ng on a merged device changes its capacitances, so m is used.
    A finger drawn the other way round has its drain and source swapped, so each finger's
    areas and perimeters go to the net they touch and are shared out over the m fingers.
    Capacitors with both plates on one net are left out, as the LVS tools leave them.
    """
    groups, order = {}, []
    for nodes, model, sizes in devices:
        values = size_values(sizes)
        if model == "cap_cmim" and nodes[0] == nodes[1]:
            continue
        if model in MOS:
            missing = [key for key in ("w", "l", "as", "ad", "ps", "pd") if key not in values]
            if missing:
                raise PexError(f"a {model} on {' '.join(nodes)} has no {' or '.join(missing)}")
            if values.get("ng", 1.0) != 1.0 or values.get("m", 1.0) != 1.0:
                raise PexError(f"a {model} on {' '.join(nodes)} is more than one finger already")
            drain, gate, source, bulk = nodes
            key = (model, frozenset((drain, source)), gate, bulk, round(values["l"] * 1e12), round(values["w"] * 1e12))
        elif model == "cap_cmim":
            key = (model, tuple(nodes), tuple(sorted((name, round(value * 1e12)) for name, value in values.items() if name != "m")))
        else:
            key = (len(order), id(sizes))
        if key not in groups:
            groups[key] = {"nodes": nodes, "model": model, "sizes": sizes, "values": values, "m": 0.0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["m"] += values.get("m", 1.0)
        if model in MOS:
            drain, _, source, _ = nodes
            for net, area, perimeter in ((source, "as", "ps"), (drain, "ad", "pd")):
                group["area"][net] = group["area"].get(net, 0.0) + values[area]
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + values[perimeter]

    merged = []
    for key in order:
        group = groups[key]
        model, nodes, values, count = group["model"], group["nodes"], group["values"], group["m"]
        if model in MOS:
            drain, _, source, _ = nodes
            # a shorted dummy's drain and source are one net, which holds both sides' shares
            share = 2.0 if drain == source else 1.0
            sizes = [f"w={values['w']:.6g}", f"l={values['l']:.6g}",
                     f"as={group['area'][source] / count / share:.6g}", f"ad={group['area'][drain] / count / share:.6g}",
                     f"ps={group['perimeter'][source] / count / share:.6g}", f"pd={group['perimeter'][drain] / count / share:.6g}"]
        else:
            sizes = [size for size in group["sizes"] if size.split("=", 1)[0].lower() != "m"]
        if count != 1.0 or model in MOS or model == "cap_cmim":
            sizes.append(f"m={count:g}")
        merged.append((nodes, model, sizes))
    return merged


def convert(text, cell, ports, source="kpex's netlist", winding=None, fingers=False):
    """kpex's netlist as a flat .subckt with the schematic's ports, for ngspice and signoff.

    winding, when given, maps an inductor3's turns, width, spacing and outer diameter in um to
    the capacitance of its winding at its terminals, which kpex leaves out under the IND marker.
    """
    header, devices, capacitors = read_netlist(text, cell, source)
    if not fingers:
        devices = merge_parallel(devices)

    # ports by the schematic's names
    found = {port.lower(): port for port in header}
    names = {}
    for port in ports:
        if port.lower() not in found:
            raise PexError(f"port {port} of the schematic is no port of the layout (labels: {' '.join(header)})")
        names[found[port.lower()]] = port

    # the substrate of a cell without taps is the bench's ground, as in Magic's netlists
    if SUBSTRATE not in names:
        names[SUBSTRATE] = "0"

    nets = {net for nodes, *_ in devices for net in nodes} | {net for a, b, _ in capacitors for net in (a, b)}
    taken = {name.lower(): net for net, name in names.items()}
    for net in sorted(nets - set(names)):
        name = re.sub(r"\W", "_", net)
        if name.lower() in taken or name == "0":
            raise PexError(f"nets {taken.get(name.lower(), '0')} and {net} would both be {name}")
        names[net] = name
        taken[name.lower()] = net

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for index, (nodes, model, sizes) in enumerate(devices, 1):
        lines.append(" ".join([f"X{index}", *(names[node] for node in nodes), model, *sizes]))
    for index, (a, b, farads) in enumerate(capacitors, 1):
        if names[a] == names[b]:
            raise PexError(f"capacitance {farads:.4g} F from {a} to itself")
        lines.append(f"C{index} {names[a]} {names[b]} {farads:.6g}")

    # the winding under the IND marker, lumped at the device's terminals
    count = len(capacitors)
    for index, (nodes, model, sizes) in enumerate(devices, 1):
        if model != "inductor3" or winding is None:
            continue
        turns, width, spacing, outer = inductor_sizes(sizes, f"X{index} ({model})")
        lumped = winding(turns, width, spacing, outer)
        la, lc, lb, substrate = (names[node] for node in nodes)
        lines.append(f"* winding of X{index} under its IND marker ({turns} turns, {width:g} um wide, {spacing:g} um apart, "
                     f"{outer:g} um across): klayout-pex 2.5D on the spiral without IND and TopVia2, lumped at "
                     "LA, LB and LC by stored energy in differential drive")
        for a, b, farads in ((la, substrate, lumped.la), (lb, substrate, lumped.lb), (lc, substrate, lumped.lc),
                             (la, lb, lumped.across)):
            if not 0 < farads < 1e-9:
                raise PexError(f"X{index}: lumped capacitance {farads:.4g} F from {a} to {b} is out of range")
            # a terminal tied to the substrate or to the other end shorts its share
            if a != b:
                count += 1
                lines.append(f"C{count} {a} {b} {farads:.6g}")

    # metal that touches no device or port needs a DC path for ngspice, as Magic's netlists give it
    wired = {net for nodes, *_ in devices for net in nodes} | set(ports)
    floating = sorted({names[net] for a, b, _ in capacitors for net in (a, b)} - {names[net] for net in wired} - {"0"})
    lines += [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(floating, 1)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def kpex_command(venv, cell, layout, folder):
    klayout = os.environ.get("KPEX_KLAYOUT_EXE", "klayout")
    if not shutil.which(klayout):
        raise PexError(f"kpex needs the KLayout program, and {klayout} is not found")
    python = Path(venv) / "bin" / "python"
    if not (Path(venv) / "bin" / "kpex").is_file() or not python.is_file():
        raise PexError(f"no kpex in {venv} (make pex-venv)")
    return [str(python), str(LAUNCHER), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC",
            "--blackbox", "true", "--cache-lvs", "false", "--threads", "1",
            "--gds", str(layout), "--cell", cell, "--out-dir", str(folder)]


def run_kpex(cell, layout, folder, time_out=TIME_OUT_S, venv=VENV):
    """Run kpex 2.5D on a cell of a GDS in folder; the path of its SPICE netlist."""
    layout, folder = Path(layout).resolve(), Path(folder).resolve()
    command = kpex_command(venv, cell, layout, folder)

    # kpex names its folder after the file up to its first dot and the cell
    run = folder / f"{layout.name.split('.')[0]}__{cell}"
    shutil.rmtree(run, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    # a wide console keeps each of kpex's messages on one line
    environment = os.environ | {"COLUMNS": "300"}
    process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        log, _ = process.communicate(timeout=time_out)
    except subprocess.TimeoutExpired:
        # kpex starts klayout for its LVS step, so the whole group is stopped
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise PexError(f"kpex timed out after {time_out:g} s") from None
    (folder / "kpex.out").write_text(log)
    if process.returncode != 0:
        lines = [" ".join(line.split()) for line in log.splitlines() if line.strip()]
        errors = [line for line in lines if re.search(r"\bERROR\b", line)]
        detail = (errors or lines[-1:] or ["no output"])[0][:200]
        raise PexError(f"kpex failed (exit {process.returncode}: {detail}); see {folder / 'kpex.out'}")

    netlist = run / f"{cell}_k25d_pex_netlist.spice"
    if not netlist.is_file():
        raise PexError(f"kpex wrote no {netlist}")
    return netlist


def extract(cell, layout, schematic, output, folder=None, time_out=TIME_OUT_S, venv=VENV, winding_folder=None,
            fingers=False):
    layout, schematic, output = Path(layout).resolve(), Path(schematic).resolve(), Path(output)
    folder = Path(folder or RUN_ROOT / cell).resolve()
    winding_folder = Path(winding_folder or RUN_ROOT / WINDING_FOLDER).resolve()

    # an output left by an earlier run must never pass for this one's
    output.unlink(missing_ok=True)
    for path in (layout, schematic):
        if not path.is_file():
            raise PexError(f"no file {path}")
    try:
        ports = schematic_ports(schematic.read_text(), cell)
    except UnicodeDecodeError:
        raise PexError(f"{schematic} is no text") from None
    netlist = run_kpex(cell, layout, folder, time_out, venv)

    # imported here because pelac.spiral_capacitance runs kpex through this module
    from pelac import spiral_capacitance

    def winding(turns, width, spacing, outer):
        return spiral_capacitance.extract(turns, width, spacing, outer, winding_folder, time_out, venv)

    text = convert(netlist.read_text(), cell, ports, str(netlist), winding, fingers)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* {cell}, extracted by klayout-pex (2.5D, capacitance only)\n" + text)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pelac.pex",
                                     description="Extract a cell's devices and wiring capacitance with klayout-pex.")
    parser.add_argument("cell")
    parser.add_argument("layout", help="GDS")
    parser.add_argument("schematic", help="SPICE netlist that gives the port order")
    parser.add_argument("output", help="flat SPICE netlist to write")
    parser.add_argument("--time-out", type=float, default=TIME_OUT_S, help="seconds for kpex")
    parser.add_argument("--run-folder", help=f"kpex's run folder (default {RUN_ROOT}/CELL)")
    parser.add_argument("--venv", default=str(VENV), help="the environment that holds kpex")
    parser.add_argument("--winding-folder", help=f"kpex runs of the opened spirals (default {RUN_ROOT}/{WINDING_FOLDER})")
    parser.add_argument("--fingers", action="store_true", help="every finger as a device of its own, as kpex writes it")
    args = parser.parse_args(argv)

    try:
        path = extract(args.cell, args.layout, args.schematic, args.output, args.run_folder, args.time_out, args.venv,
                       args.winding_folder, args.fingers)
    except PexError as error:
        print(f"{args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
