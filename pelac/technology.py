import json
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
    "Gat.a1": 0.13,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "pSD.b": 0.31,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.k": 0.25,
    "pSD.l": 0.25,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.e": 0.24,
}
for number in range(2, 6):
    rules[f"M{number}.c1"] = 0.05
    rules[f"M{number}.d"] = 0.144
for number in range(1, 5):
    rules[f"V{number}.a"] = 0.19
    rules[f"V{number}.b"] = 0.22
    rules[f"V{number}.b1"] = 0.29
    rules[f"V{number}.c1"] = 0.05
rules["V1.c"] = 0.01

# rppd body, its salicide block and its marker enclosures
rules.update({
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    "Sal.c": 0.20,
})

# Cnt.b1 and Vn.b1 hold in arrays of more than this many rows and columns
CONTACT_ARRAY_ROWS = 4
VIA_ARRAY_ROWS = 3

# the wide-line spacings M1.e and Mn.e apply past these widths
WIDE_METAL1_UM = 0.30
WIDE_METAL_UM = 0.39

# sg13_lv_nmos limits: the lower ones are Act.a and Gat.a1, the upper ones the kit's
NMOS_MIN_FINGER_W_UM = rules["Act.a"]
NMOS_MIN_L_UM = rules["Gat.a1"]
NMOS_MAX_FINGER_W_UM = 10.0
NMOS_MAX_L_UM = 10.0
NMOS_MAX_NG = 100

# rppd body limits: the lower ones are Rppd.a and Rppd.e, the upper ones the kit's
RPPD_MIN_W_UM = rules["Rppd.a"]
RPPD_MIN_L_UM = rules["Rppd.e"]
RPPD_MAX_W_UM = 1000.0
RPPD_MAX_L_UM = 1000.0


# MIM, top vias and top metals, and the metals under a capacitor array
rules.update({
    "M3.a": 0.20,
    "M3.b": 0.21,
    "M4.a": 0.20,
    "M4.b": 0.21,
    "M5.e": 0.24,
    "V3.c": 0.005,
    "V4.c": 0.005,
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "TV2.a": 0.90,
    "TV2.b": 1.06,
    "TV2.c": 0.50,
    "TV2.d": 0.50,
    "TM2.a": 2.00,
    "TM2.b": 2.00,
})

# cap_cmim sides: the lower one is MIM.a, the upper one the kit's
CMIM_MIN_SIDE_UM = rules["MIM.a"]
CMIM_MAX_SIDE_UM = 1000.0

# pmos diffusion, its implant and its well, and the NWell tie
rules.update({
    "Act.b": 0.21,
    "Act.d": 0.122,
    "Gat.a2": 0.13,
    "NW.c": 0.31,
    "NW.e": 0.24,
    "pSD.c": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "Cnt.g1": 0.09,
})

# sg13_lv_pmos limits: the lower ones are Act.a and Gat.a2, the upper ones the kit's
PMOS_MIN_FINGER_W_UM = rules["Act.a"]
PMOS_MIN_L_UM = rules["Gat.a2"]
PMOS_MAX_FINGER_W_UM = 10.0
PMOS_MAX_L_UM = 10.0
PMOS_MAX_NG = 100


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


def check_maximum(name, value, maximum, what):
    if value > maximum + 1e-9:
        raise RuleError(f"{name} = {value:.3f} um is over {maximum:.3f} um, {what}")


# kit technology file

def tech_parameters_file():
    return kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def tech_parameters(path=None):
    path = Path(path) if path else tech_parameters_file()
    if not path.is_file():
        raise TechnologyError(f"technology file {path} is missing")
    try:
        tech = json.loads(path.read_text())
    except ValueError as error:
        raise TechnologyError(f"technology file {path} is not JSON: {error}") from None
    if not isinstance(tech, dict) or not isinstance(tech.get("techParams"), dict):
        raise TechnologyError(f"technology file {path} has no techParams")
    return tech["techParams"]


# suffixed kit values are in metres; bare ones are already um or counts
SI_SUFFIX_UM = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def kit_number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, str) and value[-1:] in SI_SUFFIX_UM:
        return float(value[:-1]) * SI_SUFFIX_UM[value[-1]]
    return float(value)


def kit_key(name):
    name = re.sub(r"^M[2-5]\.", "Mn.", name)
    name = re.sub(r"^V[2-4]\.", "Vn.", name)
    name = re.sub(r"^MIM\.", "Mim.", name)
    return name.replace(".", "_")


def kit_differences(path=None):
    parameters = tech_parameters(path)
    pairs = [(name, value, kit_key(name)) for name, value in rules.items()]
    pairs += [
        ("GRID_UM", GRID_UM, "grid"),
        ("WIDE_METAL1_UM", WIDE_METAL1_UM, "M1_e_w"),
        ("WIDE_METAL_UM", WIDE_METAL_UM, "Mn_e_w"),
        ("CONTACT_ARRAY_ROWS", CONTACT_ARRAY_ROWS, "Cnt_b1_nr"),
        ("VIA_ARRAY_ROWS", VIA_ARRAY_ROWS, "V1_b1_nr"),
        ("VIA_ARRAY_ROWS", VIA_ARRAY_ROWS, "Vn_b1_nr"),
        ("NMOS_MIN_FINGER_W_UM", NMOS_MIN_FINGER_W_UM, "nmos_minW"),
        ("NMOS_MIN_L_UM", NMOS_MIN_L_UM, "nmos_minL"),
        # xschem's fet_drc holds nmos_maxW against w/ng, so it bounds one finger
        ("NMOS_MAX_FINGER_W_UM", NMOS_MAX_FINGER_W_UM, "nmos_maxW"),
        ("NMOS_MAX_L_UM", NMOS_MAX_L_UM, "nmos_maxL"),
        ("NMOS_MAX_NG", NMOS_MAX_NG, "nmos_maxNG"),
        ("PMOS_MIN_FINGER_W_UM", PMOS_MIN_FINGER_W_UM, "pmos_minW"),
        ("PMOS_MIN_L_UM", PMOS_MIN_L_UM, "pmos_minL"),
        ("PMOS_MAX_FINGER_W_UM", PMOS_MAX_FINGER_W_UM, "pmos_maxW"),
        ("PMOS_MAX_L_UM", PMOS_MAX_L_UM, "pmos_maxL"),
        ("PMOS_MAX_NG", PMOS_MAX_NG, "pmos_maxNG"),
        ("RPPD_MIN_W_UM", RPPD_MIN_W_UM, "rppd_minW"),
        ("RPPD_MIN_L_UM", RPPD_MIN_L_UM, "rppd_minL"),
        ("RPPD_MAX_W_UM", RPPD_MAX_W_UM, "rppd_maxW"),
        ("RPPD_MAX_L_UM", RPPD_MAX_L_UM, "rppd_maxL"),
        ("CMIM_MIN_SIDE_UM", CMIM_MIN_SIDE_UM, "cmim_minLW"),
        ("CMIM_MAX_SIDE_UM", CMIM_MAX_SIDE_UM, "cmim_maxLW"),
    ]

    differences = []
    for name, value, key in pairs:
        if key not in parameters:
            differences.append(f"{name} = {value:g}, kit has no {key}")
            continue
        try:
            kit_value = kit_number(parameters[key])
        except ValueError:
            differences.append(f"{name} = {value:g}, kit {key} = {parameters[key]!r} does not parse")
            continue
        if not math.isclose(value, kit_value, abs_tol=1e-9):
            differences.append(f"{name} = {value:g}, kit {key} = {kit_value:g}")
    return differences
