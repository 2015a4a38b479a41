from pathlib import Path

from pelac import sizing

WEIGHTS = [1, 2, 4, 8, 16, 32]

head = '''* differential switched array of the tank for the carry-step study: six binary bits a side
* written by make_binary.py from pelac.sizing; edit that script, not this file
* the bottom plates are biased from VB, which sets every switch's half point at VDD/2, through rppd of
* 50 um a unit of weight with no upper limit, so that the bits' body capacitance stays in proportion
* every gate ramps through the unary schematic's rppd, and its cap_cmim makes up the gate node to the unary line's

.subckt binary_array P N D0 D1 D2 D3 D4 D5 VB VSS
'''


def netlist():
    unit = sizing.switched_unit_side(sizing.size_tank(array_off=sizing.SWITCHED_OFF_F))
    lines = [head]
    for side in "PN":
        lines += [f"XC{side}{bit} {side} B{side}{bit} cap_cmim w={unit}u l={unit}u m={weight}"
                  for bit, weight in enumerate(WEIGHTS)]
        lines.append("")
    lines += [f"XS{bit} BP{bit} G{bit} BN{bit} VSS sg13_lv_nmos w={sizing.switch_width(weight):g}u "
              f"l={sizing.SWITCH_L_UM}u ng={weight}" for bit, weight in enumerate(WEIGHTS)]
    lines.append("")
    for bit, weight in enumerate(WEIGHTS):
        length = sizing.BIAS_L_UM_PER_LSB * weight
        lines += [f"XR{side}{bit} B{side}{bit} VB VSS rppd w={sizing.RAMP_W_UM}u l={length:g}u" for side in "PN"]
    lines.append("")
    for bit, weight in enumerate(WEIGHTS):
        side = sizing.ramp_mim_side(weight)
        lines += [f"XR{bit} D{bit} G{bit} VSS rppd w={sizing.RAMP_W_UM}u l={sizing.RAMP_L_UM:g}u",
                  f"XCR{bit} G{bit} VSS cap_cmim w={side}u l={side}u"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).parent / "binary_array.spice").write_text(netlist())
