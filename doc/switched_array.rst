Switched array and decoder
==========================

The tank is tuned by a differential array of cap_cmim units in which the three LSBs are
binary and the three MSBs are seven unary units of 8 LSB, switched by sg13_lv_nmos devices
whose gates ramp through their own RC. The decoder of the six code bits is a cell of its
own, placed ahead of the block, so its devices never enter the block's transient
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
across the tank. Each bottom plate is held at the bias VB by its own rppd, and each gate is
fed from its input through a 400 µm rppd with a cap_cmim to VSS. The inputs drive the RCs
directly, with no driver stage in the cell.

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
     - binary lines of weights 1, 2 and 4 from the decoder
   * - U0 to U6
     - Metal1
     - unary lines of weight 8 from the decoder, U0 the first to close
   * - VDD
     - Metal1
     - supply of the tracking bias
   * - VSS
     - Metal1
     - substrate ties, dummy rings, ramp capacitors and the tracking bias

Code c closes Dk when bit k of c is set and Uk when (c >> 3) > k. The net VB carries a
label on Metal4, so benches can probe it on the extraction.

.. list-table::
   :header-rows: 1

   * - lines
     - units a side
     - switch
     - bias rppd
     - ramp cap_cmim
   * - D0
     - 1
     - 5 µm, 1 finger
     - 0.5 × 50 µm
     - 24.81 µm square
   * - D1
     - 2
     - 10 µm, 2 fingers
     - 0.5 × 100 µm
     - 24.715 µm square
   * - D2
     - 4
     - 20 µm, 4 fingers
     - 0.5 × 200 µm
     - 24.515 µm square
   * - U0 to U6
     - 8 each
     - 40 µm, 8 fingers
     - 0.5 × 400 µm
     - 24.115 µm square

Every switch has L = 0.13 µm and 5 µm fingers, so its on-resistance and its junctions
scale with its weight. A bias rppd's body capacitance loads its bottom plate, so its
length follows the weight up to the unary unit's 400 µm (208 kΩ); with 400 µm on every
line the schematic's step from code 31 to 32 read 2.5 LSB instead of 1.1. The ramp
capacitors make every gate node equal: the cap_cmim plus the switch's gate (1.46 fF/µm,
from a probe at tt with 4 µm fingers) plus 50 fF of gate wiring read from the extraction.

The cell is 473.7 × 121.7 µm. The switches sit in one row inside a ptap ring between the
two arrays, each drawn as two halves with drain and source exchanged so that both sides
of a line see the same diffusion. The resistors lie in a strip of parallel bodies to the
right, with the tracking bias's three rppd as rows below the P side's bias rows, and its
three MOS in a ptap ring of their own under the strip's left end. The ramp capacitors and
the decoupling capacitor of VB lie in a row above the strip.

Tracking bias
~~~~~~~~~~~~~

A switch gives half its capacitance where its on-resistance equals the reactance of its
units, at a gate-source voltage V_on above its bottom plates. The rising and the falling
ramps of a carry cross at VDD/2, so the array holds the span of the two codes only if the
half point VB + V_on sits there. V_on follows the switches' threshold over process and
temperature, so VB follows it too:

.. code-block:: none

   XRT VDD TAP VSS rppd w=0.5u l=400u               VDD/2 tap
   XRB TAP VSS VSS rppd w=0.5u l=400u
   XF  VDD TAP VB VSS sg13_lv_nmos w=5u l=0.13u      replica finger, follower
   XS  VB BIAS VSS VSS sg13_lv_nmos w=25u l=1u ng=4  sink
   XD  BIAS BIAS VSS VSS sg13_lv_nmos w=6.25u l=1u   diode of the sink's mirror
   XRR VDD BIAS VSS rppd w=0.5u l=230u               the mirror's reference
   XCB VB VSS cap_cmim w=20u l=20u                   decoupling, 603 fF

The follower is one finger of a switch with its bulk at VSS, so it has the switches'
threshold and body effect, and VB = VDD/2 − V_GS. The sink sets its current density where
V_GS equals V_on. The bottom plates draw no DC current, so one follower serves every line.
The density that puts the half point at VDD/2 rises by about 1.8 times from −40 to 125 °C
and hardly moves with process, while the mirror's current of (VDD − V_GS,D)/R rises with
temperature and falls at ss with the rppd's corner. The mirror's 230 µm rppd centres the
extracted half point between the ss and ff corners of the primitives. The bias draws 19 to
56 µA over the block's corner points (schematic runs of the carry-step study).

VB is lowest at ss, −40 °C and 1.08 V, where the half point wants it at about 8 mV. There
the sink runs at a V_DS of 31 mV, under its saturation voltage of 102 mV, and carries
11.1 µA of the 22.6 µA that its mirror asks, so VB and the half point stay about 23 mV
high. The carry-step study gives VB, V_on and the sink's current at every corner point,
and its finding that the tracking bias lowers the worst phase excursion of a carry from
28.6 to 19.8° but leaves the loss peak of the switches in transition (R-11).

The cost is gate drive: the switches see VDD − VB in the on state, so they widen from 4 to
5 µm a finger to hold ``swa_q`` on the capacitance-only extraction at ss, 125 °C and
1.08 V, and the array's capacitance at code 0 rises by 29 fF a side.

Sizing
~~~~~~

``pelac.sizing`` sizes the array from the tank's LSB. The unit is
``switched_unit_side(tank)``, the cap_cmim whose step a side with its switch is one LSB;
the step is ``SWITCHED_STEP`` = 0.655 of the unit's model and the capacitance a side at
code 0 is ``SWITCHED_OFF_F`` = 413 fF, both read from the extracted cell at tt. That gives a
3.275 µm unit for the LSB of 10.87 fF. The ramps are sized for 0.45 µs from 10 to 90 %,
ln 9 times the rppd's 208 kΩ times the gate node. Both sized figures are held against
ngspice on the extraction within 10 % at tt (rows ``sizing_switched_lsb`` and
``sizing_switched_ramp``). The tracking bias's devices are constants of ``pelac.sizing``
beside the switch's.

At code 0 the array adds 413 fF a side, of the 812 fF of C_min that the tank's sizing
allows, which leaves 399 fF for the pair, the detector, the PA driver's gates, the
spiral and the wiring. The inductance stays at the drawn spiral's 7.5 nH: the row
``tank_range_low_q`` holds the sizing's C_min and C_max on the 6-bit array and does not
see the switched array's off-state, and the core must hold the rest of the tank to the
399 fF (R-12).

Results
~~~~~~~

The benches ``switched_array`` (an ac run at 2.4 GHz with P and N at the supply and one
copy of the cell for each code), ``switched_ramp`` (a transient of a step on D0 and U0) and
``switched_half`` (the common gate level at which the array reads half its range, found
by bisection at DC with an ac reading at 2.4 GHz) run on Magic's extraction. Magic's
extraction holds capacitance only, so the Q at code 63 leaves out the resistance of the
bottom-plate wiring. With that resistance the drawn cell's Q at code 63 falls under 30 at
tt and at ss, 125 °C, 1.08 V. The figures are from ``signoff run signoff/primitives.toml``
on the drawing with the tracking bias. The capacitance is a side, twice that between P
and N.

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
     - half point − VDD/2 (mV)
   * - tt, 27 °C, 1.2 V
     - 413.4
     - 803.6
     - 818.6
     - 1098.8
     - 10.88
     - 1.377
     - 51.0
     - 448.2
     - 440.0
     - 0.8
   * - ss, 125 °C, 1.08 V
     - 430.4
     - 864.7
     - 881.5
     - 1199.3
     - 12.21
     - 1.376
     - 31.5
     - 545.5
     - 540.2
     - 26.6
   * - ff, −40 °C, 1.32 V
     - 396.7
     - 741.5
     - 754.7
     - 997.5
     - 9.54
     - 1.383
     - 69.5
     - 365.9
     - 355.6
     - −24.8

The rows hold each code's capacitance within 20 % of pelac.sizing's line (the MIM
corners and the switches' spread), the step from 31 to 32 within 0.5 to 1.5 LSB, the Q at
code 63 at 30 or more, the unary ramp within 350 to 560 ns (the plan's 0.4 to 0.5 µs at
tt, with the rppd and MIM corners around it) and the half point within ±30 mV of VDD/2
(``swa_half_point``). The 20 % bands follow pelac.sizing's figures, which moved with the
wider switches from 384, 721, 732 and 1069 fF to 413, 750, 761 and 1098 fF. The extraction
puts the half point about 10 mV higher than the schematic at every corner. Two planted
faults guard the cell. ``tests/faults/switched_unit_halved.patch`` halves line U3 in the
schematic and the generator together, and the step from 31 to 32 turns negative, which
fails ``swa_carry``. ``tests/faults/switched_bias_grounded.patch`` joins VB to VSS in
both, so the bottom plates sit at VSS again and the half point falls 91 to 235 mV under
VDD/2, which fails ``swa_half_point``.

The step from 31 to 32 is 1.36 to 1.37 LSB where the schematic gives 1.13. With the
capacitor array's tracks packed at minimum pitch it was 2.5 LSB, from the coupling between
the bottom plates of neighbouring weights inside the arrays; the tracks are now spread.
Spacing the cell's own bias fan-out, which cut its share of that coupling from 51 to 41 fF
a side, left the step unchanged, so the rest lies inside the arrays. The D0 line ramps
1.3 to 3.0 % faster than a unary line, because its gate wiring is shorter than the 50 fF
that the sizing takes for every line. Magic writes the ten switches as 63 finger devices,
while the kit's KLayout LVS netlist holds ten.

Code decoder
------------

``design/primitives/decoder.py`` draws the cell ``decoder``, the one driver of all ten
lines of the switched array, and ``decoder.spice`` beside it is its schematic. It runs from
the block's VDD, so the ten ramps start from one rail whatever supply the code logic
uses. Every input meets one inverter, which is the only load the code logic sees. The
binary bits then pass through the output inverters to Q0 to Q2. The three MSBs are
restored by a second inverter, and one gate on the restored levels gives the complement of
each thermometer line:

- U0, a NOR3 of D3, D4 and D5
- U1, a NOR2 of D4 and D5
- U2, an AOI21 of D4 and D3, or D5
- U3, taken from the input inverter of D5
- U4, an OAI21 of D4 or D3, and D5
- U5, a NAND2 of D4 and D5
- U6, a NAND3 of D3, D4 and D5

Each of the ten outputs leaves through an output inverter of the same size, so every line
sees the same source resistance. Qk follows Dk, and Uk is high exactly when
4·D5 + 2·D4 + D3 > k.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - D0 to D5
     - Metal2, bottom edge
     - the phase code from the code logic, D5 the MSB
   * - Q0, Q1, Q2
     - Metal2, top edge
     - buffered binary bits to the switched array's lines D0 to D2
   * - U0 to U6
     - Metal2, top edge
     - thermometer lines to the switched array
   * - VDD, VSS
     - Metal1
     - NWell tie rail and substrate tie rail

The cell holds 70 own devices, 35 sg13_lv_nmos of 0.5/0.13 µm and 35 sg13_lv_pmos of
1.3/0.13 µm, one of each on a common gate in each slot of the row. The pmos width was
chosen so that an output's resistance when high is close to its resistance when low at tt.
The cell is 46.78 × 7.65 µm.

The bench ``decoder`` sets all 64 codes at DC three times, with the inputs' high level at
VDD and on rails 10 % above and below it, and 1 pF on every output. It prints the highest
output that should be low and the lowest output that should be high. It then drives 1 A at
1 Hz into every output at once, at code 0 with every line low and at code 63 with every
line high, and reads each line's output resistance. The spread is the largest difference
between two lines' resistances in the same state, over their mean.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``decoder_low``
     - highest output that should be low
     - at most 60 mV
   * - ``decoder_high``
     - lowest output that should be high, against VDD
     - at least 95 %
   * - ``decoder_rout_spread``
     - spread of the output resistance
     - at most 2 %

The figures below are from ``signoff run signoff/primitives.toml`` on Magic's extraction,
and ``signoff sim signoff/primitives.toml decoder --schematic`` gives them to the digits
shown. The ten
lines agree within the spread, so one resistance is given for each state.

.. list-table::
   :header-rows: 1

   * - corner
     - highest low (mV)
     - lowest high (%)
     - spread (%)
     - resistance low (kΩ)
     - resistance high (kΩ)
   * - tt, 27 °C, 1.2 V
     - 0.0001
     - 100.0
     - 0.0007
     - 1.48
     - 1.49
   * - ss, 125 °C, 1.08 V
     - 0.0012
     - 100.0
     - 0.0014
     - 2.30
     - 2.17
   * - ff, −40 °C, 1.32 V
     - 0.0001
     - 100.0
     - 0
     - 1.14
     - 0.99

An output stage adds about 1 % to the resistance of the ramp that it drives.

With the unary cure, the MSB fault of the block halves the four units that only a set D5
closes, lines U3 to U6, in the array's schematic and its layout generator together, so the
fault takes 16 LSB off the top of the range.
