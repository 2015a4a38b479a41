import dataclasses
import math
import re

import pytest

from pelac import sizing
from pelac.technology import kit_root


@pytest.fixture(scope="module")
def tank():
    return sizing.size_tank()


# equations (1) and (2)

def test_resonance_a_side_by_hand():
    assert sizing.resonant_capacitance(2.4e9, 3.75e-9) == pytest.approx(1.1727e-12, rel=1e-4, abs=0)


def test_typical_range_centred_on_resonance(tank):
    centre = 1 / ((2 * math.pi * 2.4e9) ** 2 * 3.75e-9 * (1 + 1 / 8**2))
    assert (tank.c_min + tank.c_max) / 2 == pytest.approx(centre, rel=1e-9)
    assert centre == pytest.approx(1.1547e-12, rel=1e-4, abs=0)
    parallel_l, parallel_r = sizing.half_tank(2.4e9, 7.5e-9, 8, 3800e-6, 4000, 27)
    top = sizing.phase(tank.c_min, 2.4e9, parallel_l, parallel_r)
    bottom = sizing.phase(tank.c_max, 2.4e9, parallel_l, parallel_r)
    assert top == pytest.approx(-bottom, rel=1e-9)
    assert top - bottom == pytest.approx(tank.range_typical_deg, rel=1e-12)


def test_phase_at_resonance_and_sign():
    parallel_l, parallel_r = sizing.parallel_equivalent(3.75e-9, 7.0686, 2.4e9)
    assert parallel_r == pytest.approx(7.0686 * 65, rel=1e-4)
    centre = sizing.resonant_capacitance(2.4e9, parallel_l)
    assert sizing.phase(centre, 2.4e9, parallel_l, parallel_r) == pytest.approx(0, abs=1e-9)
    assert sizing.phase(0.9 * centre, 2.4e9, parallel_l, parallel_r) > 0


def test_low_q_resistance():
    cold = sizing.spiral_resistance(2.4e9, 7.5e-9, 8, 3800e-6, 27)
    hot = sizing.spiral_resistance(2.4e9, 7.5e-9, 8, 3800e-6, 125, 1.3)
    assert cold == pytest.approx(14.137, rel=1e-4)
    assert hot / cold == pytest.approx(1.3 * 1.3724, rel=1e-9)


def test_shunt_narrows_range(tank):
    without = dataclasses.replace(tank, shunt=math.inf)
    assert sizing.phase_range(without, 125, 0.9, 1.3) > tank.range_low_q_deg + 5


# sized figures

def test_design_point(tank):
    assert tank.c_min == pytest.approx(812.3e-15, rel=1e-4, abs=0)
    assert tank.c_max == pytest.approx(1497.0e-15, rel=1e-4, abs=0)
    assert tank.ratio == pytest.approx(1.8428, rel=1e-4)
    assert tank.lsb == pytest.approx((tank.c_max - tank.c_min) / 63, rel=1e-12, abs=0)
    assert tank.fixed == tank.c_min
    assert tank.worst_cap_factor == 0.9
    assert tank.range_typical_deg == pytest.approx(125.19, abs=0.01)


def test_fixed_less_array_off():
    tank = sizing.size_tank(array_off=50e-15)
    assert tank.fixed == pytest.approx(tank.c_min - 50e-15, rel=1e-12, abs=0)


def test_side_capacitance_moves_only_switched_part(tank):
    assert sizing.side_capacitance(tank, 0, 1.1) == tank.c_min
    assert sizing.side_capacitance(tank, 63, 1.1) == pytest.approx(
        tank.c_min + 1.1 * (tank.c_max - tank.c_min), rel=1e-12)
    with pytest.raises(ValueError, match="code 64"):
        sizing.side_capacitance(tank, 64)


# target at the low-Q case

def test_target_reached_by_chosen_ratio(tank):
    assert 95 <= tank.range_low_q_deg < 95 + 1e-9
    assert sizing.phase_range(tank, 125, 0.9, 1.3) == pytest.approx(95, abs=1e-9)


def test_slightly_smaller_ratio_misses(tank):
    centre = (tank.c_min + tank.c_max) / 2
    c_min = tank.c_min * (1 + 1e-4)
    smaller = dataclasses.replace(tank, c_min=c_min, c_max=2 * centre - c_min)
    assert sizing.phase_range(smaller, 125, 0.9, 1.3) < 95


def test_target_a_hair_over_reach():
    with pytest.raises(ValueError, match="target_deg") as refusal:
        sizing.size_tank(target_deg=179.9)
    reach = float(re.search(r"at most ([\d.]+) deg", str(refusal.value)).group(1))
    assert reach == pytest.approx(149.45, abs=0.01)
    with pytest.raises(ValueError, match="not reached by any ratio"):
        sizing.size_tank(target_deg=reach + 0.01)
    assert sizing.size_tank(target_deg=reach - 0.01).range_low_q_deg >= reach - 0.01


# worse capacitor corner

@pytest.mark.parametrize("factors", [(0.9, 1.1), (1.1, 0.9)])
def test_worse_corner_in_either_order(tank, factors):
    sized = sizing.size_tank(cap_factors=factors)
    assert sized.worst_cap_factor == 0.9
    assert sized.c_min == tank.c_min
    assert sizing.phase_range(sized, 125, 1.1, 1.3) > sized.range_low_q_deg


@pytest.mark.parametrize("factors", [(0.85, 1.1), (1.1, 0.85)])
def test_unequal_corners_in_either_order(tank, factors):
    sized = sizing.size_tank(cap_factors=factors)
    assert sized.worst_cap_factor == 0.85
    assert sized.ratio > tank.ratio


# refusals

@pytest.mark.parametrize("changes, name", [
    ({"target_deg": 180}, "target_deg"),
    ({"target_deg": 0}, "target_deg"),
    ({"target_deg": None}, "target_deg"),
    ({"q": 0}, "q"),
    ({"q": -8}, "q"),
    ({"inductance": 0}, "inductance"),
    ({"inductance": -7.5e-9}, "inductance"),
    ({"frequency": 0}, "frequency"),
    ({"shunt": 0}, "shunt"),
    ({"cap_factors": ()}, "cap_factors"),
    ({"cap_factors": (0.9, 0)}, "cap_factors"),
    ({"resistance_factor": 0}, "resistance_factor"),
    ({"bits": 0}, "bits"),
    ({"array_off": -1e-15}, "array_off"),
    ({"array_off": 900e-15}, "array_off"),
    ({"q": "8"}, "q"),
])
def test_refusals(changes, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        sizing.size_tank(**changes)


# tail current

def test_tail_current_at_resonance_by_hand(tank):
    # a side: 7.0686 ohm on 3.75 nH, Q 8, so 459.46 ohm, in parallel with 2 kohm
    parallel_l, _ = sizing.half_tank(2.4e9, 7.5e-9, 8, 3800e-6, 4000, 27)
    centre = sizing.resonant_capacitance(2.4e9, parallel_l)
    tuned = dataclasses.replace(tank, c_min=centre, c_max=centre + 63 * tank.lsb)
    assert sizing.tail_current(tuned, 0) == pytest.approx(0.4 / (0.85 * 747.26), rel=1e-4)


def test_tail_current_off_resonance_by_hand(tank):
    omega = 2 * math.pi * 2.4e9
    parallel_l, parallel_r = sizing.half_tank(2.4e9, 7.5e-9, 8, 3800e-6, 4000, 125, 1.3)
    capacitance = tank.c_min + 1.1 * 63 * tank.lsb
    side = 1 / (1 / parallel_r + 1j * omega * capacitance + 1 / (1j * omega * parallel_l))
    expected = 0.4 / (0.85 * abs(2 * side))
    assert sizing.tail_current(tank, 63, temperature=125, cap_factor=1.1,
                               resistance_factor=1.3) == pytest.approx(expected, rel=1e-12)


def test_tail_current_scales_with_swing_and_efficiency(tank):
    base = sizing.tail_current(tank, 10)
    assert sizing.tail_current(tank, 10, peak=0.2) == pytest.approx(base / 2, rel=1e-12)
    assert sizing.tail_current(tank, 10, efficiency=2 / math.pi) == pytest.approx(
        base * 0.85 * math.pi / 2, rel=1e-12)


def test_tail_current_highest_at_the_ends(tank):
    currents = [sizing.tail_current(tank, code) for code in range(64)]
    assert max(currents) in (currents[0], currents[63])
    assert min(currents) == currents[31] or min(currents) == currents[32]


@pytest.mark.parametrize("changes, name", [
    ({"code": 64}, "code 64"),
    ({"code": -1}, "code -1"),
    ({"peak": 0}, "peak"),
    ({"efficiency": 0}, "efficiency"),
    ({"efficiency": 1.2}, "efficiency"),
    ({"cap_factor": 0}, "cap_factor"),
])
def test_tail_current_refusals(tank, changes, name):
    arguments = dict({"code": 0}, **changes)
    with pytest.raises(ValueError, match=name):
        sizing.tail_current(tank, **arguments)


# cap_cmim

def test_mim_capacitance_by_hand():
    assert sizing.mim_capacitance(2.64, 2.64) == pytest.approx(10.8768e-15, rel=1e-9, abs=0)
    assert sizing.mim_capacitance(2.64, 2.64, 1.1) == pytest.approx(11.92224e-15, rel=1e-9, abs=0)
    assert sizing.mim_capacitance(2, 3, 0.9) == pytest.approx(8.5e-15, rel=1e-9, abs=0)


def test_mim_side_of_lsb(tank):
    assert sizing.mim_side(tank.lsb) == 2.64
    assert sizing.mim_side(sizing.mim_capacitance(2.645, 2.645)) == 2.645


@pytest.mark.parametrize("closer, other", [(2.645, 2.64), (2.64, 2.645)])
def test_mim_side_closest_grid_point(closer, other):
    target = 0.7 * sizing.mim_capacitance(closer, closer) + 0.3 * sizing.mim_capacitance(other, other)
    assert sizing.mim_side(target) == closer


def test_mim_side_at_and_under_minimum():
    assert sizing.mim_side(sizing.mim_capacitance(1.14, 1.14)) == 1.14
    with pytest.raises(ValueError, match="cmim_minLW 1.14 um"):
        sizing.mim_side(sizing.mim_capacitance(1.135, 1.135))
    with pytest.raises(ValueError, match="cmim_minLW"):
        sizing.mim_side(1e-18)
    with pytest.raises(ValueError, match="capacitance"):
        sizing.mim_side(0)


def test_mim_constants_agree_with_kit():
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    core = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)",
                     (models / "capacitors_mod.lib").read_text(), re.I)
    assert core, "no cmim_core model in capacitors_mod.lib"
    values = dict(re.findall(r"(\w+)=(\S+)", core.group(1)))
    assert float(values["CJSW"]) == pytest.approx(sizing.MIM_PERIMETER_F_PER_UM, rel=1e-12, abs=0)
    corners = (models / "cornerCAP.lib").read_text()
    for corner, factor in (("typ", ""), ("bcs", "0.9*"), ("wcs", "1.1*")):
        block = re.search(rf"\.LIB cap_{corner}\n(.*?)\.ENDL", corners, re.S)
        assert block, f"no cap_{corner} in cornerCAP.lib"
        assert f"cap_carea = {factor}1.5E-15" in block.group(1)
    tech = (kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
            / "sg13g2_tech.json").read_text()
    assert '"cmim_minLW": "1.14u"' in tech
    assert '"cmim_caspec": "1.5m"' in tech


# switched array

def test_switched_unit_side(tank):
    side = sizing.switched_unit_side(tank)
    assert sizing.mim_capacitance(side, side) * sizing.SWITCHED_STEP == pytest.approx(tank.lsb, rel=0.01)


def test_switched_unit_side_as_drawn(tank):
    assert sizing.switched_unit_side(tank) == 3.275


@pytest.mark.parametrize("weight, width", [(1, 5.0), (2, 10.0), (4, 20.0), (8, 40.0)])
def test_switch_width_in_proportion(weight, width):
    assert sizing.switch_width(weight) == width


# tracking bias

def test_follower_is_one_switch_finger():
    assert sizing.TRACKING_FOLLOWER_FINGERS == 1
    assert sizing.TRACKING_FOLLOWER_W_UM == sizing.switch_width(1)
    assert sizing.TRACKING_FOLLOWER_L_UM == sizing.SWITCH_L_UM


def test_sink_mirrors_four_diode_fingers():
    sink_finger = sizing.TRACKING_SINK_W_UM / sizing.TRACKING_SINK_FINGERS
    diode_finger = sizing.TRACKING_DIODE_W_UM / sizing.TRACKING_DIODE_FINGERS
    assert (sink_finger, sizing.TRACKING_SINK_L_UM) == (diode_finger, sizing.TRACKING_DIODE_L_UM)
    assert sizing.TRACKING_SINK_W_UM / sizing.TRACKING_DIODE_W_UM == 4


def test_tracking_resistors_by_hand():
    assert 2 * sizing.rppd_resistance(sizing.RAMP_W_UM, sizing.TRACKING_DIVIDER_L_UM) == pytest.approx(416e3, rel=1e-9)
    assert sizing.rppd_resistance(sizing.RAMP_W_UM, sizing.TRACKING_MIRROR_L_UM) == pytest.approx(119.6e3, rel=1e-9)
    assert sizing.mim_capacitance(sizing.TRACKING_DECOUPLING_UM, sizing.TRACKING_DECOUPLING_UM) == pytest.approx(603.2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("weight, length", [(1, 50.0), (4, 200.0), (8, 400.0), (9, 400.0), (32, 400.0)])
def test_bias_length_in_proportion_up_to_the_unit(weight, length):
    assert sizing.bias_length(weight) == length


def test_rppd_resistance_by_hand():
    assert sizing.rppd_resistance(0.5, 400) == pytest.approx(208e3)
    assert sizing.rppd_resistance(1.0, 400) == pytest.approx(104e3)


def test_ramp_sides_level_the_gate_nodes():
    sides = [sizing.ramp_mim_side(weight) for weight in (1, 2, 4, 8)]
    assert sides == sorted(sides, reverse=True)
    for weight in (1, 2, 4, 8):
        assert sizing.line_capacitance(weight) == pytest.approx(sizing.ramp_capacitance(), rel=2e-4)


def test_ramp_capacitance_by_hand():
    # 0.45 us over ln 9 and 208 kohm
    assert sizing.ramp_capacitance() == pytest.approx(0.45e-6 / (math.log(9) * 208e3))
    assert sizing.ramp_time(sizing.rppd_resistance(), sizing.ramp_capacitance()) == pytest.approx(0.45e-6)


def test_ramp_time_is_ln9_tau():
    assert sizing.ramp_time(200e3, 1e-12) == pytest.approx(0.2e-6 * math.log(9), rel=1e-9, abs=0)


@pytest.mark.parametrize("call", [
    lambda: sizing.bias_length(0),
    lambda: sizing.switch_width(-1),
    lambda: sizing.rppd_resistance(0, 400),
    lambda: sizing.rppd_resistance(0.5, "400"),
    lambda: sizing.ramp_time(0, 1e-12),
    lambda: sizing.ramp_time(1e5, -1e-12),
    lambda: sizing.ramp_capacitance(0),
])
def test_switched_refusals(call):
    with pytest.raises(ValueError):
        call()
