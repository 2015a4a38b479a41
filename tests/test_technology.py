import json

import pytest

from pelac.technology import GRID_UM, TechnologyError, kit_differences, rules, tech_parameters

CONSTANTS = {
    "GRID_UM",
    "WIDE_METAL1_UM",
    "WIDE_METAL_UM",
    "CONTACT_ARRAY_ROWS",
    "VIA_ARRAY_ROWS",
    "NMOS_MIN_FINGER_W_UM",
    "RPPD_MIN_W_UM",
    "RPPD_MIN_L_UM",
    "RPPD_MAX_W_UM",
    "RPPD_MAX_L_UM",
    "CMIM_MIN_SIDE_UM",
    "CMIM_MAX_SIDE_UM",
    "NMOS_MIN_L_UM",
    "NMOS_MAX_FINGER_W_UM",
    "NMOS_MAX_L_UM",
    "NMOS_MAX_NG",
    "PMOS_MIN_FINGER_W_UM",
    "PMOS_MIN_L_UM",
    "PMOS_MAX_FINGER_W_UM",
    "PMOS_MAX_L_UM",
    "PMOS_MAX_NG",
}


def kit_copy(tmp_path, **changes):
    parameters = dict(tech_parameters())
    parameters.update(changes)
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": parameters}))
    return path


# installed kit

def test_rules_agree_with_kit():
    assert kit_differences() == []


def test_comparison_covers_every_rule(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": {}}))
    differences = kit_differences(path)
    assert {difference.split()[0] for difference in differences} == set(rules) | CONSTANTS
    assert "VIA_ARRAY_ROWS = 3, kit has no V1_b1_nr" in differences
    assert "VIA_ARRAY_ROWS = 3, kit has no Vn_b1_nr" in differences


# changed kit

def test_rule_one_grid_step_off(tmp_path):
    path = kit_copy(tmp_path, Act_a=round(rules["Act.a"] + GRID_UM, 6))
    assert kit_differences(path) == ["Act.a = 0.15, kit Act_a = 0.155"]


@pytest.mark.parametrize("key, value, difference", [
    ("nmos_maxNG", "101", "NMOS_MAX_NG = 100, kit nmos_maxNG = 101"),
    ("pmos_maxNG", "101", "PMOS_MAX_NG = 100, kit pmos_maxNG = 101"),
    ("pmos_maxW", "10.005u", "PMOS_MAX_FINGER_W_UM = 10, kit pmos_maxW = 10.005"),
])
def test_upper_limit_one_more(tmp_path, key, value, difference):
    path = kit_copy(tmp_path, **{key: value})
    assert kit_differences(path) == [difference]


def test_pmos_lower_limit_one_step_off(tmp_path):
    path = kit_copy(tmp_path, pmos_minL="0.135u")
    assert kit_differences(path) == ["PMOS_MIN_L_UM = 0.13, kit pmos_minL = 0.135"]


def test_missing_key(tmp_path):
    path = kit_copy(tmp_path)
    tech = json.loads(path.read_text())
    del tech["techParams"]["Mn_e_w"]
    path.write_text(json.dumps(tech))
    assert kit_differences(path) == ["WIDE_METAL_UM = 0.39, kit has no Mn_e_w"]


def test_garbled_value(tmp_path):
    path = kit_copy(tmp_path, nmos_maxL="ten")
    assert kit_differences(path) == ["NMOS_MAX_L_UM = 10, kit nmos_maxL = 'ten' does not parse"]


@pytest.mark.parametrize("value", ["0.01m", "10000n", 10.0])
def test_kit_units_convert_to_um(tmp_path, value):
    assert kit_differences(kit_copy(tmp_path, nmos_maxW=value)) == []


# unreadable kit

def test_missing_file(tmp_path):
    path = tmp_path / "none.json"
    with pytest.raises(TechnologyError, match="missing") as error:
        kit_differences(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("text, fault", [("techParams: {", "not JSON"), ('{"Layers": {}}', "no techParams")])
def test_garbled_file(tmp_path, text, fault):
    path = tmp_path / "tech.json"
    path.write_text(text)
    with pytest.raises(TechnologyError, match=fault) as error:
        tech_parameters(path)
    assert str(path) in str(error.value)
