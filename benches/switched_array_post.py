import math
import os
import re
import sys
from pathlib import Path

from pelac import sizing

FIGURES = ("lsb_ff", "ramp_ns")


class PostError(Exception):
    pass


def read(log, names=FIGURES):
    path = Path(log)
    if not path.is_file():
        raise PostError(f"{log} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise PostError(f"{log}: cannot read {line.strip()!r}")
        if not math.isfinite(value) or value <= 0:
            raise PostError(f"{log}: {name} = {value} is not a positive number")
        if name in values:
            raise PostError(f"{log} prints {name} twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise PostError(f"{log} prints no {', '.join(missing)}")
    return values


def sized():
    tank = sizing.size_tank(array_off=sizing.SWITCHED_OFF_F)
    ramp = sizing.ramp_time(sizing.rppd_resistance(), sizing.line_capacitance(sizing.UNARY_WEIGHT))
    return {"lsb_ff": tank.lsb * 1e15, "ramp_ns": ramp * 1e9}


def errors(values, expected):
    return {f"sizing_{name[:-3]}_err_pct": 100 * abs(expected[name] - values[name]) / values[name]
            for name in values}


def main(arguments):
    names = [name for name in arguments if not name.startswith("--dir=")]
    folders = [name[len("--dir="):] for name in arguments if name.startswith("--dir=")]
    if not names or set(names) - set(FIGURES):
        raise PostError(f"name one or both of {', '.join(FIGURES)}, got {' '.join(arguments) or 'nothing'}")
    folder = folders[-1] if folders else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("no run folder (SIGNOFF_DIR)")
    for name, value in errors(read(Path(folder) / "run.log", names), sized()).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PostError as error:
        sys.exit(f"switched_array_post: {error}")
