import math
import os
import re
from functools import lru_cache
from pathlib import Path

GRID_UM = 0.005
DBU_UM = 0.001


class TechnologyError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechnologyError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise TechnologyError(f"no ihp-sg13g2 kit under {root}")
    return path


def layer_properties_file():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layer_map(path=None):
    path = Path(path) if path else layer_properties_file()
    if not path.is_file():
        raise TechnologyError(f"layer map {path} is missing")
    text = path.read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<\s]+)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in layers or "Metal1.drawing" not in layers:
        raise TechnologyError(f"layer map {path} has no Activ or Metal1 layer")
    return layers


def layer(name):
    full = name if "." in name else name + ".drawing"
    layers = layer_map()
    if full not in layers:
        raise TechnologyError(f"layer {full} is not in the kit's layer map")
    return layers[full]


class RuleError(ValueError):
    pass


# SG13G2 Layout Rules, in um (areas in um2)
rules = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Act.e": 0.15,
    "Gat.a": 0.13,
    "Gat.a1": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
    "pSD.l": 0.25,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g2": 0.09,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.0,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "LU.b": 20.0,
}

# metal2 to metal5 and the vias below them
for number in range(2, 6):
    rules[f"M{number}.a"] = 0.20
    rules[f"M{number}.b"] = 0.21
    rules[f"M{number}.c"] = 0.005
    rules[f"M{number}.c1"] = 0.05
    rules[f"M{number}.d"] = 0.144
    rules[f"M{number}.e"] = 0.24
for number in range(2, 5):
    rules[f"V{number}.a"] = 0.19
    rules[f"V{number}.b"] = 0.22
    rules[f"V{number}.b1"] = 0.29
    rules[f"V{number}.c"] = 0.005
    rules[f"V{number}.c1"] = 0.05

# the wide-line spacings M1.e and Mn.e apply past these widths
WIDE_METAL1_UM = 0.30
WIDE_METAL_UM = 0.39

# sg13_lv_nmos limits, from Act.a and Gat.a1
NMOS_MIN_W_UM = rules["Act.a"]
NMOS_MIN_L_UM = rules["Gat.a1"]


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def snap_down(value):
    return round(GRID_UM * math.floor(value / GRID_UM + 1e-6), 6)


def snap_up(value):
    return round(GRID_UM * math.ceil(value / GRID_UM - 1e-6), 6)


def check_grid(name, value):
    if not on_grid(value):
        raise RuleError(f"{name} = {value} um is off the {GRID_UM} um grid (SG13G2 Layout Rules, rule Offgrid)")


def check_minimum(name, value, minimum, rule, what=""):
    if value < minimum - 1e-9:
        detail = f" {what}" if what else ""
        raise RuleError(f"{name} = {value:.3f} um is under {minimum:.3f} um{detail} (SG13G2 Layout Rules, rule {rule})")
