import math
from dataclasses import dataclass

from pelac.technology import CMIM_MIN_SIDE_UM, GRID_UM

# cap_cmim, capacitors_mod.lib and cornerCAP.lib
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 0.04e-15
MIM_MIN_SIDE_UM = CMIM_MIN_SIDE_UM

# the extracted cap_array6 in the tank bench at tt: its capacitance a side with every top
# plate floating, and a unit's step against its cap_cmim model
ARRAY_OFF_F = 73.7e-15
UNIT_STEP = 0.960

# the extracted switched array at tt, bottom plates on the tracking bias: a unit's step a side
# against its cap_cmim model with switches of SWITCH_W_PER_LSB_UM, and its capacitance a side at code 0
SWITCHED_STEP = 0.655
SWITCHED_OFF_F = 413e-15
SWITCH_W_PER_LSB_UM = 5.0
SWITCH_L_UM = 0.13

# tracking bias of the bottom plates: a replica switch finger follows a VDD/2 tap, and the
# sink mirrors four fingers of its diode, which its own rppd feeds from VDD
TRACKING_FOLLOWER_W_UM = SWITCH_W_PER_LSB_UM
TRACKING_FOLLOWER_L_UM = SWITCH_L_UM
TRACKING_FOLLOWER_FINGERS = 1
TRACKING_SINK_W_UM = 25.0
TRACKING_SINK_L_UM = 1.0
TRACKING_SINK_FINGERS = 4
TRACKING_DIODE_W_UM = 6.25
TRACKING_DIODE_L_UM = 1.0
TRACKING_DIODE_FINGERS = 1
TRACKING_DIVIDER_L_UM = 400.0
TRACKING_MIRROR_L_UM = 230.0
TRACKING_DECOUPLING_UM = 20.0

# gate ramps: rppd body of cornerRES.lib at res_typ, and 10 to 90 % of one RC
RPPD_OHM_PER_SQUARE = 260.0
RAMP_W_UM = 0.5
RAMP_L_UM = 400.0
RAMP_SPAN = math.log(9)
RAMP_TIME_S = 0.45e-6
UNARY_WEIGHT = 8

# gate wiring of a unary line in the extracted array at tt, mostly its neighbours' lines
RAMP_WIRING_F = 50e-15

# sg13_lv_nmos gate at half the supply, 4 um fingers, from a probe at tt
SWITCH_GATE_F_PER_UM = 1.46e-15

# bias rppd of the bottom plates: length in proportion to the weight, so their body
# capacitance keeps the steps in proportion, up to the unary unit's
BIAS_L_UM_PER_LSB = 50.0
BIAS_MAX_L_UM = 400.0

# the tank's spiral as drawn, about the 7.5 nH differential that size_tank takes
SPIRAL = {"turns": 4, "width": 8.0, "spacing": 2.1, "outer": 295.0}

NOMINAL_TEMPERATURE = 27.0
LOW_Q_RESISTANCE = 1.3
# fundamental differential current over tail current of the class-C pair, the plan's figure
PULSE_EFFICIENCY = 0.85
SOLVER_STEPS = 200


@dataclass(frozen=True)
class Tank:
    frequency: float
    inductance: float
    q: float
    tc1: float
    shunt: float
    bits: int
    array_off: float
    c_min: float
    c_max: float
    worst_cap_factor: float
    range_low_q_deg: float
    range_typical_deg: float

    @property
    def codes(self):
        return 2**self.bits - 1

    @property
    def ratio(self):
        return self.c_max / self.c_min

    @property
    def lsb(self):
        return (self.c_max - self.c_min) / self.codes

    @property
    def fixed(self):
        return self.c_min - self.array_off


def _positive(name, value):
    try:
        good = value > 0
    except TypeError:
        good = False
    if not good:
        raise ValueError(f"{name} must be positive, got {value!r}")


def resonant_capacitance(frequency, inductance):
    _positive("frequency", frequency)
    _positive("inductance", inductance)
    omega = 2 * math.pi * frequency
    return 1 / (omega**2 * inductance)


def parallel_equivalent(inductance, resistance, frequency):
    _positive("inductance", inductance)
    _positive("resistance", resistance)
    q = 2 * math.pi * frequency * inductance / resistance
    return inductance * (1 + q**2) / q**2, resistance * (1 + q**2)


def spiral_resistance(frequency, inductance, q, tc1, temperature, resistance_factor=1.0):
    """Series resistance of the whole spiral, from its Q at 27 C."""
    _positive("frequency", frequency)
    _positive("inductance", inductance)
    _positive("q", q)
    _positive("resistance_factor", resistance_factor)
    resistance = 2 * math.pi * frequency * inductance / q
    resistance *= resistance_factor * (1 + tc1 * (temperature - NOMINAL_TEMPERATURE))
    if resistance <= 0:
        raise ValueError(f"temperature {temperature} C gives no positive spiral resistance")
    return resistance


def half_tank(frequency, inductance, q, tc1, shunt, temperature, resistance_factor=1.0):
    """Parallel inductance and total parallel resistance of one side, differential inputs."""
    _positive("shunt", shunt)
    series = spiral_resistance(frequency, inductance, q, tc1, temperature, resistance_factor)
    parallel_l, parallel_r = parallel_equivalent(inductance / 2, series / 2, frequency)
    return parallel_l, 1 / (1 / parallel_r + 2 / shunt)


def phase(capacitance, frequency, parallel_l, parallel_r):
    omega = 2 * math.pi * frequency
    admittance = parallel_r * (1 - parallel_l * capacitance * omega**2) / (parallel_l * omega)
    return math.degrees(math.atan(admittance))


def _range(c_min, c_max, cap_factor, frequency, parallel_l, parallel_r):
    c_top = c_min + cap_factor * (c_max - c_min)
    return (phase(c_min, frequency, parallel_l, parallel_r)
            - phase(c_top, frequency, parallel_l, parallel_r))


def side_capacitance(tank, code, cap_factor=1.0):
    if not 0 <= code <= tank.codes:
        raise ValueError(f"code {code} is outside 0 to {tank.codes}")
    return tank.c_min + cap_factor * code * tank.lsb


def tail_current(tank, code, peak=0.4, temperature=NOMINAL_TEMPERATURE, cap_factor=1.0,
                 resistance_factor=1.0, efficiency=PULSE_EFFICIENCY):
    """Tail current for a differential peak swing at a code, peak / (efficiency |Z_d|)."""
    _positive("peak", peak)
    _positive("efficiency", efficiency)
    _positive("cap_factor", cap_factor)
    if efficiency > 1:
        raise ValueError(f"efficiency must not exceed 1, got {efficiency}")
    capacitance = side_capacitance(tank, code, cap_factor)
    parallel_l, parallel_r = half_tank(tank.frequency, tank.inductance, tank.q, tank.tc1,
                                       tank.shunt, temperature, resistance_factor)
    omega = 2 * math.pi * tank.frequency
    side = complex(1 / parallel_r, omega * capacitance - 1 / (omega * parallel_l))
    # the two sides are in series across the outputs
    return peak * abs(side) / (2 * efficiency)


def phase_range(tank, temperature=NOMINAL_TEMPERATURE, cap_factor=1.0, resistance_factor=1.0):
    _positive("cap_factor", cap_factor)
    parallel_l, parallel_r = half_tank(tank.frequency, tank.inductance, tank.q, tank.tc1,
                                       tank.shunt, temperature, resistance_factor)
    return _range(tank.c_min, tank.c_max, cap_factor, tank.frequency, parallel_l, parallel_r)


def size_tank(frequency=2.4e9, inductance=7.5e-9, q=8.0, tc1=3800e-6, shunt=4000.0,
              resistance_factor=LOW_Q_RESISTANCE, hot=125.0, cap_factors=(0.9, 1.1), bits=6,
              target_deg=95.0, array_off=0.0):
    """Size a side of the differential tank from equations (1) and (2) of Active Class-C LC
    Phase Shifter with Automatic Amplitude Control, section II.

    inductance and shunt are differential, capacitances are a side and at typical MIM.
    """
    _positive("target_deg", target_deg)
    if target_deg >= 180:
        raise ValueError(f"target_deg must be under 180 deg, got {target_deg}")
    if not (isinstance(bits, int) and bits >= 1):
        raise ValueError(f"bits must be a positive integer, got {bits}")
    if not cap_factors:
        raise ValueError("cap_factors is empty")
    for factor in cap_factors:
        _positive("cap_factors", factor)
    if not (isinstance(array_off, (int, float)) and array_off >= 0):
        raise ValueError(f"array_off must not be negative, got {array_off!r}")

    # centre from the typical corner
    typical_l, typical_r = half_tank(frequency, inductance, q, tc1, shunt, NOMINAL_TEMPERATURE)
    centre = resonant_capacitance(frequency, typical_l)

    # least range over the capacitor corners at the low-Q case
    low_q_l, low_q_r = half_tank(frequency, inductance, q, tc1, shunt, hot, resistance_factor)

    def worst(fraction):
        c_min, c_max = fraction * centre, (2 - fraction) * centre
        ranges = [(_range(c_min, c_max, factor, frequency, low_q_l, low_q_r), factor)
                  for factor in cap_factors]
        return min(ranges)

    # the range falls as c_min rises towards the centre
    reach, _ = worst(0.0)
    if target_deg >= reach:
        raise ValueError(f"target_deg {target_deg} is not reached by any ratio "
                         f"(at most {reach:.2f} deg at the low-Q case)")
    low, high = 0.0, 1.0
    for _ in range(SOLVER_STEPS):
        middle = (low + high) / 2
        if worst(middle)[0] >= target_deg:
            low = middle
        else:
            high = middle
    range_low_q, worst_factor = worst(low)
    c_min, c_max = low * centre, (2 - low) * centre
    if array_off >= c_min:
        raise ValueError(f"array_off {array_off} leaves no fixed capacitance under "
                         f"c_min {c_min}")

    return Tank(frequency=frequency, inductance=inductance, q=q, tc1=tc1, shunt=shunt,
                bits=bits, array_off=array_off, c_min=c_min, c_max=c_max,
                worst_cap_factor=worst_factor, range_low_q_deg=range_low_q,
                range_typical_deg=_range(c_min, c_max, 1.0, frequency, typical_l, typical_r))


def mim_capacitance(w, l, factor=1.0):
    """cap_cmim at a corner factor (0.9 cap_bcs, 1.1 cap_wcs), w and l in um."""
    _positive("w", w)
    _positive("l", l)
    _positive("factor", factor)
    return factor * MIM_AREA_F_PER_UM2 * w * l + MIM_PERIMETER_F_PER_UM * 2 * (w + l)


def tank_unit_side(tank):
    """Side in um of the tank array's unit, whose extracted step is the LSB."""
    return mim_side(tank.lsb / UNIT_STEP)


def switched_unit_side(tank):
    """Side in um of the switched array's unit, whose step with its switch is the LSB."""
    return mim_side(tank.lsb / SWITCHED_STEP)


def rppd_resistance(w=RAMP_W_UM, l=RAMP_L_UM):
    _positive("w", w)
    _positive("l", l)
    return RPPD_OHM_PER_SQUARE * l / w


def bias_length(weight):
    _positive("weight", weight)
    return min(BIAS_L_UM_PER_LSB * weight, BIAS_MAX_L_UM)


def switch_width(weight):
    _positive("weight", weight)
    return SWITCH_W_PER_LSB_UM * weight


def ramp_capacitance(ramp=RAMP_TIME_S):
    """Gate node of a line, for the ramp time through its rppd."""
    _positive("ramp", ramp)
    return ramp / (RAMP_SPAN * rppd_resistance())


def ramp_mim_side(weight, ramp=RAMP_TIME_S):
    """Ramp cap_cmim of a line: the gate node less its switch's gate and its wiring."""
    gate = SWITCH_GATE_F_PER_UM * switch_width(weight)
    return mim_side(ramp_capacitance(ramp) - gate - RAMP_WIRING_F)


def line_capacitance(weight, ramp=RAMP_TIME_S):
    """Gate node of a line as drawn: its cap_cmim on the grid, gate and wiring."""
    side = ramp_mim_side(weight, ramp)
    gate = SWITCH_GATE_F_PER_UM * switch_width(weight)
    return mim_capacitance(side, side) + gate + RAMP_WIRING_F


def ramp_time(resistance, capacitance):
    """10 to 90 % time of a gate fed through one RC from a step."""
    _positive("resistance", resistance)
    _positive("capacitance", capacitance)
    return RAMP_SPAN * resistance * capacitance


def mim_side(capacitance):
    """Side in um of the square cap_cmim, on the grid, closest to a typical capacitance."""
    _positive("capacitance", capacitance)
    area = MIM_AREA_F_PER_UM2
    edge = 4 * MIM_PERIMETER_F_PER_UM
    exact = (-edge + math.sqrt(edge**2 + 4 * area * capacitance)) / (2 * area)
    steps = max(math.floor(exact / GRID_UM), 1)
    candidates = [round(step * GRID_UM, 3) for step in (steps, steps + 1)]
    side = min(candidates, key=lambda s: (abs(mim_capacitance(s, s) - capacitance), s))
    if side < MIM_MIN_SIDE_UM:
        raise ValueError(f"capacitance {capacitance} needs a side of {side} um, under "
                         f"cmim_minLW {MIM_MIN_SIDE_UM} um")
    return side
