Switched array and decoder
==========================

The tank is tuned by a differential array of cap_cmim units in which the three LSBs are
binary and the three MSBs are seven unary units of 8 LSB, switched by sg13_lv_nmos devices
whose gates ramp through their own RC. The thermometer decoder of the three MSBs is a cell
of its own, placed ahead of the block, so its devices never enter the block's transient
runs. Both are proof cells of ``signoff/primitives.toml``. The choice of this cure over the
binary array with its switches' half point at VDD/2 is recorded as R-2 in the design
review.

Switched array
--------------

``design/primitives/switched_array.py`` draws the cell ``switched_array`` and
``switched_array.spice`` beside it is its schematic. Two ``capacitor_array`` cells face
each other, side P below and mirrored and side N above, each with the weights 1, 2, 4 and
seven times 8. Line k joins the bottom plates of weight k on the two sides through one
switch, so an open switch leaves both units floating and a closed one puts them in series
across the tank. Each bottom plate is held at VSS by a bias rppd, and each gate is fed from
its input through a 400 µm rppd with a cap_cmim to VSS. The inputs drive the RCs directly,
with no driver stage in the cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - P, N
     - TopMetal2
     - tank sides, the arrays' common top plates
   * - D0, D1, D2
     - Metal1
     - binary lines of weights 1, 2 and 4, CMOS levels
   * - U0 to U6
     - Metal1
     - unary lines of weight 8 from the thermometer decoder, U0 the first to close
   * - VSS
     - Metal1
     - substrate ties, dummy rings, bias resistors and ramp capacitors

Code c closes Dk when bit k of c is set and Uk when (c >> 3) > k.

.. list-table::
   :header-rows: 1

   * - lines
     - units a side
     - switch
     - bias rppd
     - ramp cap_cmim
   * - D0
     - 1
     - 4 µm, 1 finger
     - 0.5 × 50 µm
     - 24.83 µm square
   * - D1
     - 2
     - 8 µm, 2 fingers
     - 0.5 × 100 µm
     - 24.75 µm square
   * - D2
     - 4
     - 16 µm, 4 fingers
     - 0.5 × 200 µm
     - 24.595 µm square
   * - U0 to U6
     - 8 each
     - 32 µm, 8 fingers
     - 0.5 × 400 µm
     - 24.275 µm square

Every switch has L = 0.13 µm and 4 µm fingers, so its on-resistance and its junctions
scale with its weight. A bias rppd's body capacitance loads its bottom plate, so its
length follows the weight up to the unary unit's 400 µm (208 kΩ); with 400 µm on every
line the schematic's step from code 31 to 32 read 2.5 LSB instead of 1.1. The ramp
capacitors make every gate node equal: the cap_cmim plus the switch's gate (1.46 fF/µm,
from a probe at tt) plus 50 fF of gate wiring read from the extraction.

The cell is 473.5 × 120.0 µm. The switches sit in one row inside a ptap ring between the
two arrays, each drawn as two halves with drain and source exchanged so that both sides
of a line see the same diffusion. The resistors lie in a strip of parallel bodies to the
right, and the ramp capacitors in a row above it.

Sizing
~~~~~~

``pelac.sizing`` sizes the array from the tank's LSB. The unit is
``switched_unit_side(tank)``, the cap_cmim whose step a side with its switch is one LSB;
the step is ``SWITCHED_STEP`` = 0.671 of the unit's model and the capacitance a side at
code 0 is ``SWITCHED_OFF_F`` = 384 fF, both read from the extracted cell at tt. That gives a
3.235 µm unit for the LSB of 10.87 fF. The ramps are sized for 0.45 µs from 10 to 90 %,
ln 9 times the rppd's 208 kΩ times the gate node. Both sized figures are held against
ngspice on the extraction within 10 % at tt (rows ``sizing_switched_lsb`` and
``sizing_switched_ramp``).

At code 0 the array adds 384 fF a side, of the 812 fF of C_min that the tank's sizing
allows, which leaves 428 fF for the pair, the detector, the PA driver's gates, the
spiral and the wiring. The core must hold the rest of the tank to that (R-12).

Results
~~~~~~~

The benches ``switched_array`` (an ac run at 2.4 GHz with P and N at the supply and one
copy of the cell for each code) and ``switched_ramp`` (a transient of a step on D0 and U0)
run on Magic's extraction. The figures are from ``signoff run signoff/primitives.toml``.
The capacitance is a side, twice that between P and N.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (fF)
     - code 31 (fF)
     - code 32 (fF)
     - code 63 (fF)
     - LSB (fF)
     - step 31 to 32 (LSB)
     - Q at code 63
     - unary ramp (ns)
     - D0 ramp (ns)
   * - tt, 27 °C, 1.2 V
     - 383.8
     - 778.8
     - 793.7
     - 1073.3
     - 10.94
     - 1.363
     - 51.4
     - 449.2
     - 440.1
   * - ss, 125 °C, 1.08 V
     - 398.6
     - 837.8
     - 854.5
     - 1171.4
     - 12.27
     - 1.361
     - 31.4
     - 547.4
     - 540.4
   * - ff, −40 °C, 1.32 V
     - 369.6
     - 719.0
     - 732.2
     - 974.5
     - 9.60
     - 1.370
     - 70.6
     - 366.5
     - 355.6

The rows hold each code's capacitance within 20 % of pelac.sizing's line (the MIM
corners and the switches' spread), the step from 31 to 32 within 0.5 to 1.5 LSB, the Q at
code 63 at 30 or more, and the unary ramp within 350 to 560 ns (the plan's 0.4 to 0.5 µs at
tt, with the rppd and MIM corners around it). The planted fault
``tests/faults/switched_unit_halved.patch`` halves line U3 in the schematic and the
generator together, and the step from 31 to 32 falls to about −2.6 LSB, which fails
``swa_carry``.

The step from 31 to 32 is 1.36 to 1.37 LSB where the schematic gives 1.13. With the
capacitor array's tracks packed at minimum pitch it was 2.5 LSB, from the coupling between
the bottom plates of neighbouring weights inside the arrays; the tracks are now spread.
Spacing the cell's own bias fan-out, which cut its share of that coupling from 51 to 41 fF
a side, left the step unchanged, so the rest lies inside the arrays. The D0 line ramps
1.3 to 3.0 % faster than a unary line, because its gate wiring is shorter than the 50 fF
that the sizing takes for every line. Magic writes the ten switches as 63 finger devices,
while the kit's KLayout LVS netlist holds ten.

Thermometer decoder
-------------------

``design/primitives/thermometer3.py`` draws the cell ``thermometer3`` from own
sg13_lv_nmos (0.5/0.13 µm) and sg13_lv_pmos (1/0.13 µm) devices, 40 in all: three input
inverters, then one gate for each output on the inverted inputs, and two inverters for U3.
Uk is high exactly when 4·D5 + 2·D4 + D3 > k. Each output drives only a 208 kΩ ramp rppd,
so the weakest output stage (the NOR3 pull-up that drives U6, about 5.8 kΩ at tt) costs under 3 % of the
ramp time.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - D3, D4, D5
     - Metal2, bottom edge
     - the three MSBs of the phase code, D5 the MSB
   * - U0 to U6
     - Metal2, top edge
     - thermometer lines to the switched array
   * - VDD, VSS
     - Metal1
     - NWell tie rail and substrate tie rail

The cell is 26.8 × 6.9 µm. The bench ``thermometer3`` sets all eight codes at DC with 1 pF
on every output and prints the highest output that should be low and the lowest that
should be high; the rows hold them under 60 mV and over 95 % of the supply at every corner.

With the unary cure, the MSB fault of the block halves the four units that only a set D5
closes, lines U3 to U6, in the array's schematic and its layout generator together, so the
fault takes 16 LSB off the top of the range.
