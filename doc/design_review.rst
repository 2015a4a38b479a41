Design review
=============

The plan of the phase shifter was read in a design review before anything was drawn.
Each finding below names the test or run that closes it. A finding is closed only by a
run that the project has made and named here; until then it is open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 34 40 18

   * - finding
     - title
     - closed by
     - state
   * - DR-1
     - The detector's output falls with swing, so V_FB goes to the OTA's non-inverting input
     - detector bench (slope with its sign at three swings, every corner, both temperatures) and the first closed-loop run of the block
     - open
   * - DR-2
     - A code step changes \|Z\| at once, so every switch gate is ramped by the same RC over 0.4 to 0.5 µs
     - step bench in both directions at all twelve corner points
     - open
   * - DR-3
     - The phase wraps at ±180°, so each code is taken relative to code 0 and wrapped into (−180°, 180°]
     - the phase post script's own cases, one straddling ±180°, and the MSB fault
     - met: ``tests/test_phase_post.py``, and ``msb_halved`` caught at 56.2° in the signoff run of the core's issue
   * - DR-4
     - The CI budget was added up at the wrong cost
     - cost of a simulated µs of the extracted block and the wall time of a whole run on this machine
     - the extracted core costs 51.1 CPU s a simulated µs at T/40 (Cost of the core, below); the block open
   * - DR-5
     - The detector cannot sit at 0.7 V from 1.08 V, so V_FB sits near 0.3 V
     - DC run at ss, −40 °C, 1.08 V printing at least 0.15 V across the replica's current source
     - open
   * - DR-6
     - Start-up is longer than a code's dwell, so every run starts from a saved in-loop point
     - the post script's drifting-code case, and start-up runs at ss 125 °C 1.08 V and ff −40 °C 1.32 V
     - open
   * - DR-7
     - Layout faults may never reach a simulated row
     - signoff's faults check on the block, every layout fault rebuilding GDS and extraction
     - met for ``msb_halved``, whose build remakes the netlist, the GDS and the extraction; the opened tail waits for the tail device
   * - DR-8
     - The shield check fails a clean layout unless wires inside the rings are exempt by rule
     - the layout check on the clean block, a side wall with a 1 µm gap and a shield without its plane
     - open
   * - DR-9
     - The OTA's floor keeps the tail current up at ff, −40 °C
     - DC runs at ss 125 °C (OTA at its ceiling) and ff −40 °C (OTA at its floor) printing the tail current ratio
     - open; the core's open-loop study asks 2.01 mA at most and 0.325 mA at least, 6.2:1, where the plan sized the tail for about 4:1
   * - DR-10
     - The detector reads the common-mode second harmonic
     - the sweep's cm2f_mv at every code against a goal of 4 mV, and a spiral model with coupled halves
     - spiral model met (chapter Spiral model, k = 0.775, common-mode L 0.244 nH); the core's open-loop study reads 8.0 to 10.4 mV at codes 0 and 63, over the goal (``pelac:miss:cm_4g8``); cm2f_mv open
   * - DR-11
     - Noise at V_FB is multiplied on its way to V_REF, and the detector alone breaks the row
     - the noise row at every corner point, and the .noise contributions by device at tt
     - open
   * - DR-12
     - The replica does not follow the detector over temperature
     - detector bench at −40, 27 and 125 °C printing the zero-signal error, within 1 mV
     - open
   * - DR-13
     - 6 nH cannot meet both the phase range and the supply current
     - the sizing module's low-Q case against an ngspice tank run within 10 %, and the phase and supply current rows
     - sizing met (below); ``phase_range`` met on the extracted core, worst 103.7° at ff, 125 °C, 1.08 V; the supply current row open
   * - DR-14
     - Short windows cannot judge the settling rows
     - the step post script's case of a slow loop, which must report the window's length
     - open

Tank sizing of DR-13
--------------------

``pelac.sizing`` sizes the tank at 7.5 nH with a spiral Q of 8 at 27 °C (the low end of the
plan), a 4 kΩ differential shunt for the detector's bias resistors (R-7) and the low-Q case
of the plan. It gives a capacitance ratio of 1.843 and an LSB of 10.87 fF a side, for
exactly 95° at the worse capacitor corner (cap_bcs). The ``tank`` bench of
``signoff/primitives.toml`` runs the half tank in ngspice on the extracted 6-bit array at
every corner and at 125 °C, and the signoff run of that configuration for this record gave
95.03° at cap_bcs and 125 °C (row ``tank_range_low_q``), with C_min, C_max, the LSB and the
range within 0.13 % of the sizing (rows ``sizing_*``). The chapter Tank sizing of the manual gives the figures.
The capacitor array's tracks were later spread against the coupling between weights (below),
which raised its off-state capacitance and lowered its step, so ``ARRAY_OFF_F`` and
``UNIT_STEP`` were read again (73.7 fF and 0.960) and the unit grew to 2.695 µm; the signoff
run of this issue gave 95.10°.
The switches of the array are ideal, so the switch loss that the 5° margin is kept for is
not in these runs. The spiral is now drawn for the sized L: its lumped model gives 7.55 nH
and Q = 10.9 at 27 °C, and the extracted proof cell 7.55 nH and Q = 9.6 (rows ``spiral_l``
and ``spiral_q`` of the signoff run of the spiral's issue). The sizing keeps Q = 8, under
the model's, because the model has no proximity, eddy-current or substrate loss.

Switched array of R-2
---------------------

Both cures were built at array level from the project's own devices and compared in
``studies/carry_steps`` (its README gives the method and every run): the binary array with
its bottom plates at a VB that puts every switch's half point at VDD/2, and three binary
LSBs with seven unary units of 8 LSB. Each line's gate ramps through a 208 kΩ rppd and a
cap_cmim over about 0.42 µs at tt in these schematic runs, and each array sat in a tank
with the plan's L and Q, driven by a fixed current, at tt, ss and ff, for the steps 31 to
32, 15 to 16 and 47 to 48 both ways.

.. list-table::
   :header-rows: 1

   * - cure
     - worst phase outside the span
     - worst capacitance outside the span
     - peak conductance a side
     - cost a simulated µs
     - MOS, rppd, cap_cmim
   * - binary, half point at VDD/2
     - 74.0° (ff, 32 to 31)
     - 24.3 LSB above (ff), 23.9 LSB below (ss)
     - 5.8 mS
     - 19.8 to 25.8 s
     - 6, 18, 18
   * - three binary, seven unary of 8 LSB
     - 22.8° (tt, 32 to 31)
     - 6.8 LSB above (ff)
     - 1.4 mS
     - 31.6 to 39.5 s
     - 10, 30, 30, and 40 MOS in the decoder

The unary cure is chosen, because its phase excursion at its worst corner is the lower by
far. Its cost does not decide it: the binary array alone already costs more than the 18 s a
simulated µs to which the whole extracted block is held for a CI run on 2 cores, and the
unary array adds about 60 core-minutes to the 195 of the budget, which on 8 cores is about
8 minutes of wall time. The decoder was then a cell of the three MSBs alone, 40 devices,
49 s a simulated µs when run alone; it is now the cell ``decoder`` of all six bits (R-14),
and none of it enters the block's runs. About 40 % of
the array's cost is its 30 rppd, which the budget's 0.9 s a MOS device does not count.
The chosen array is drawn and signed off as ``switched_array`` (chapter Switched array and
decoder). With this cure the MSB fault halves lines U3 to U6, the four unary units that
only a set D5 closes, in the array's schematic and its layout generator together, which
takes 16 LSB off the top of the range.

Neither cure holds the 5° of ``lsb_step_phase``. The unary array's switches, with their
bottom plates at VSS, give half their capacitance well below VDD/2 (133 mV on the plates
moves that point there at tt), so where the ramps cross, the rising unit and the falling
7 LSB are both mostly on, and the array rises by 5.2 to 6.8 LSB for 120 to 142 ns at every
corner. The plan's dip of 0.64 LSB assumed the half point at VDD/2. Moved there at tt by a
fixed ratio of the supply, the unary array stays within 0.45 LSB at tt but dips 4.7 LSB at
ss and peaks 5.4 LSB at ff (20.1° at ff in the tank), because a fixed ratio does not follow
the switches' threshold. This is finding R-11 below.

Drawn, the array also showed that the coupling between the bottom plates of neighbouring
weights inside the capacitor array breaks its linearity: with the tracks packed at
minimum pitch, the static step from code 31 to 32 of the extracted cell was 2.5 LSB, and
removing only those couplings from the extraction gave 1.3 LSB. The capacitor array now
spreads its tracks, orders them and parts unequal weights' buses, and the step is
1.36 to 1.37 LSB at every corner (row ``swa_carry``).

Findings of the switched-array work
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 29 26 8

   * - finding
     - failing case
     - change to the plan
     - closed by
     - state
   * - R-11
     - The unary cure's switches reach half their capacitance below VDD/2, so on every
       carry the array rises by 5 to 7 LSB for about 130 ns, 22.8° of phase at tt in the
       carry-step study. A bias at a fixed ratio of the supply helps only at the corner it
       was set at.
     - The bottom plates' level is set by a replica of a switch finger run as a source
       follower from a VDD/2 tap, so the half point follows VDD/2 over process,
       temperature and supply (chapter Switched array and decoder). Three attempts are
       recorded below.
     - ``lsb_step_phase`` and ``lsb_step_overshoot`` in the step bench at every corner
       point; ``swa_half_point`` holds the tracking
     - tracking drawn and signed off; both rows open
   * - R-12
     - The switched array at code 0 adds 413 fF a side (extracted, tt, with the wider
       switches of R-17), where the plan's fixed capacitance of under 0.84 pF a side
       assumed ideal switches. The tank's sizing leaves 399 fF a side for the pair, the
       detector, the PA driver's gates, the spiral and the wiring. The drawn spiral alone holds 67 fF across LA and LB in its
       extraction, about 134 fF a side (chapter Spiral model).
     - The core's drawing holds those parts to 399 fF a side at tt, or the ratio is sized
       again with the larger C_min.
     - the core's open-loop study and the ``phase_range`` row
     - met for the core: the extracted core at code 0 reads 744 fF a side at tt in an .ac at
       its DC point (PA driver on, 14 fF across the tank included), 331 fF beside the array,
       and the phase bench centres its range within 6° of 0 at every corner point; the
       detector's coupling is still to come

Attempts at the carry of R-11
-----------------------------

The carry-step study (``studies/carry_steps``, whose README gives the method, the runs and
the whole table) held each array in a tank with the plan's L and Q driven by a fixed
current, for the steps 31 to 32, 15 to 16 and 47 to 48 both ways. The first attempt was
compared at tt, ss and ff of the primitives, the others at the twelve corner points of the
block's rows.

.. list-table::
   :header-rows: 1

   * - attempt
     - worst phase outside the span
     - worst capacitance outside the span
     - worst half point − VDD/2 (schematic)
   * - 1: binary array, fixed VB
     - 74.0° (ff, 32 to 31)
     - 24.3 LSB
     - not read
   * - 2: three binary and seven unary lines, plates at VSS
     - 28.6° (ss, −40 °C, 1.32 V, 32 to 31)
     - 6.8 LSB
     - −333 mV
   * - 2, with VB at a ratio of VDD set at tt
     - 22.5° (ss, −40 °C, 1.08 V, 47 to 48)
     - 6.8 LSB
     - −166 mV
   * - 3: the same lines, VB from the tracking bias
     - 19.8° (ff, −40 °C, 1.32 V, 32 to 31)
     - 3.7 LSB
     - −35.5 mV

The third attempt lowers the worst excursion and is drawn. It still misses the 5° of
``lsb_step_phase`` by four times. With the capacitance held inside the span, the loss peak
of the switches in transition alone turns the phase by 4.7 to 13.6°, 40 to 89 % of the
excursion at each point's worst step, so a better bias cannot close the row. The peak
scales with the capacitance switched at the carry, 15 LSB with these lines. Two binary
LSBs and fifteen unary lines of 4 LSB would halve it, for a 4-bit thermometer decoder and
about 7 MOS and 21 rppd more in the block. Both rows stay pending with these figures until
the step bench on the block measures them.

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 29 26 8

   * - finding
     - failing case
     - change
     - closed by
     - state
   * - R-13
     - With D0 to D2 and U0 to U6 as the block's ports, a team must place the decoder itself.
     - The top cell places the decoder and the analog cell and has D0 to D5 as pins.
     - signoff of the top cell in the whole-block issue
     - open; the decoder is drawn and signed off as a cell
   * - R-14
     - Ramps driven from two rails miss each other on a carry.
     - The cell ``decoder`` takes D0 to D5 and drives all ten lines through ten equal
       output inverters from the block's VDD. Its bench checks the levels at all 64 codes
       with the inputs' rail at VDD and 10 % above and below it, and the spread of the
       lines' output resistance.
     - rows ``decoder_low``, ``decoder_high`` and ``decoder_rout_spread`` of the signoff run
       of the tracking bias's issue
     - met for the cell; the carry with the decoder waits for the step bench
   * - R-17
     - The tracking bias lowers the switches' gate drive, so ``swa_q`` falls to about 26 at
       ss, 125 °C, 1.08 V, and at ss, −40 °C the sink runs at about 10 mV.
     - The switches widen from 4 to 5 µm a finger, and the sink's headroom is read at every
       corner point.
     - ``swa_q`` (31.5 at ss in the same signoff run) and the carry-step study, where the
       sink carries 11.1 of its mirror's 22.6 µA at a V_DS of 31 mV at ss, −40 °C, 1.08 V
     - met for the array; the headroom shortfall raises VB by about 20 mV there
   * - R-16
     - The array alone costs 32 to 39 s a simulated µs, so a CI run of the whole block takes
       100 to 107 minutes on 2 cores.
     - The budget states both machines, and every block issue records the cost and the wall
       time of ``.ci/run`` on 8 cores and under ``taskset -c 0,1``.
     - the extracted core's 51.1 CPU s a simulated µs (Cost of the core); ``.ci/run`` with the
       core's phase rows and faults took 1493 s under ``taskset -c 0,1`` (closing note of the
       core's issue)
     - open; the core alone is over the 30 s a simulated µs for which the block was budgeted
   * - R-19
     - T/20 moves the amplitude and phase too far.
     - T/40 is the benches' step, confirmed against T/80 on the extracted core.
     - the core cost study
     - missed: T/40 reads up to 1.2 % and 1.0° off T/80 and 1.5 % and 1.3° off T/160
       (``pelac:miss:time_step_t40``); the phase rows' span moves by 0.45°

Cost of the core
----------------

The cost study (``studies/core_cost``, whose README gives the method and every run) ran the
extracted core with the PA driver at tt, 27 °C, 1.2 V, an ideal 1.6 mA tail and codes 0, 31 and
63, and read the CPU seconds of each transient apart from its operating point, the median of
three repeats on a shared machine.

.. list-table::
   :header-rows: 1

   * - form
     - CPU s a simulated µs
     - largest move against its reference
   * - fingers and units as kpex writes them, T/40
     - 170.3
     - the reference of the merging
   * - equal fingers and units merged with ``m``, T/40
     - 51.1
     - none (0.000 % and 0.000°)
   * - merged, couplings under 0.2 fF lumped to ground
     - 48.5
     - 0.001 %
   * - merged, couplings under 1 fF lumped to ground
     - 44.4
     - 0.33 % and 0.18° at code 0
   * - merged, T/20
     - 27.5
     - 6.2 % and 5.6° against T/160
   * - merged, T/80
     - 98.9
     - 0.31 % and 0.26° against T/160

Merging is in ``pelac.pex`` and signed off. Lumping saves no more than the spread of the
repeats and is not taken. T/40 stays the benches' step, although against T/160 it reads the
amplitude up to 1.5 % low (code 63) and the phase up to 1.3° off (code 31, the resonant code),
and against T/80 up to 1.2 % and 1.0°, past the 0.5 % and 0.5° of R-19. The phase rows read the
span from code 0 to 63, which T/40 moves by 0.45°. The miss stands in ``signoff/pending`` as
``pelac:miss:time_step_t40``. The core alone costs more than the 30 s a simulated µs at T/40
that R-16 allows the whole block for a CI run of 60 minutes on 2 cores.

Lesser points
-------------

.. list-table::
   :header-rows: 1
   :widths: 50 32 18

   * - point
     - closed by
     - state
   * - The extractor's capacitance of the spiral stands in signed-off runs, so the model given to signoff holds L and R only
     - the spiral's two model views from one generator
     - open
   * - A class-C η near 0.8 needs a tail capacitor of 2 to 10 pF; without one η is about 0.6
     - the core's open-loop study
     - with 3.77 pF of tail capacitor η is 0.64 to 0.84 over the codes, lowest at 125 °C and at the end codes
   * - The noise bench sets the OTA's in-loop operating point before .noise
     - the noise bench on the aac cell
     - open
   * - The switched array's Q at code 63 leaves out its bottom-plate wiring, which both extractions miss, and the core's range needs its 0.8 Vpp drive
     - the chapters Switched array and decoder and Class-C core
     - met: both say so

Second review
-------------

A second reading of the plan raised three cases. Each was run as the shortest simulation
that shows it, at tt, 27 °C and 1.2 V, with the decks in ``studies/review2`` (``make`` in
that folder), and all three hold for the plan. Each is kept as a row of
``signoff/phase_shifter.toml``, which stays pending until the part it judges is built.

.. list-table::
   :header-rows: 1
   :widths: 8 30 44 18

   * - case
     - failing case
     - rule for the part
     - row and state
   * - R-1
     - The detector's zero-signal level does not follow V_REF, so a higher set point
       r·V_REF gives a smaller swing. In ``vref_polarity.sp`` the single-ended peak is
       0.282, 0.200 and 0.118 V at 600, 700 and 800 mV.
     - The detector's level is derived from V_REF too, so the swing rises in proportion.
       The gain from V_REF to the OTA's input then falls to about 0.157, and the detector,
       OTA and divider together must stay under about 9.4 nV/√Hz at the OTA's input (the
       plan's 8, 20 and 10 nV/√Hz read 153 nV/√Hz at V_REF), unless the detector's slope
       or a gain ahead of the OTA is raised.
     - ``vref_proportion`` at tt, and the noise row; open until the aac cell
   * - R-2
     - Equal RC ramps overlap on the step from code 31 to 32. In ``msb_step.sp`` the array
       reaches 40.5 LSB and stays above 32.5 LSB for 74 ns. Biasing the switches for
       half turn-on at VDD/2 removes the peak but leaves a dip to 28.0 LSB for 162 ns,
       because a bit's capacitance against its gate is not symmetric about its half point.
       While the ramps overlap the array's conductance rises from 0.9 mS to about 8.5 mS,
       several times a tank side's loss.
     - The phase through a one-LSB step must stay within 5° of the span of the two codes,
       about three LSB near mid code. Equal ramps on a binary array do not give that. The best cure found is
       three unary MSB groups of 8 LSB, so the step from 31 to 32 swaps 7 LSB for 8 (a dip
       of 0.64 LSB and a peak conductance of 2.1 mS in the study); its decoder's cost in a
       transient step must be measured against the CI budget. The step bench adds the
       steps 31 to 32 and 32 to 31, about 2 µs a corner point.
     - ``lsb_step_phase`` and ``lsb_step_overshoot``; cure chosen (below), both rows
       open until the step bench
   * - R-3
     - INP drives the device whose drain is OUTN, so the output rises with the input and the
       block does not invert. In ``output_polarity.sp`` the phase at resonance is −3.8°,
       +50.1° with 0.8 times the resonant C and −65.6° with 1.25 times. The plan's 180°
       offset is wrong, and a phase taken relative to code 0 cannot see it.
     - The block is stated as non-inverting. The phase bench prints the absolute phase of
       codes 0 and 63 as well as the range, the Verilog-A test checks the absolute phase of
       one code near resonance, and the datasheet gives it.
     - ``phase_centre`` (the mean of the absolute phases of codes 0 and 63 within ±45°);
       open until the phase bench

Review of the revised plan
--------------------------

Seven more cases came from later readings of the plan and from hand calculation, and R-10
from a cost probe of an extracted proof cell. The plan has been changed for each. Only R-8's
study has been run since, so all seven are open.

.. list-table::
   :header-rows: 1
   :widths: 7 30 29 26 8

   * - finding
     - failing case
     - change to the plan
     - closed by
     - state
   * - R-4
     - The budget of 195 core-minutes (23 of them for the LSB steps) takes about
       100 minutes of wall time on a 2-core machine, while CI must end within 60.
     - signoff runs its simulations in parallel over the cores, and the budget is counted
       for 8 cores and for 2. For 2 cores the extracted block must cost no more than about
       18 s a simulated µs. This replaces the 180 core-minutes of DR-4.
     - a block issue recording the cost of a simulated µs of the extracted block and the
       wall time of a whole CI run
     - open
   * - R-5
     - At ff, −40 °C and the resonant code the loop crosses over near 15 MHz. An input pair
       with 4000 µm² of PMOS gate adds 10 to 20 pF to V_FB beside the 2 pF of C_FB, which
       pulls the V_FB pole down to 6 to 11 MHz and leaves a phase margin of 21 to 36°.
     - The loop's poles are placed with the pair's capacitance included, either with V_FB
       as the dominant pole or with the crossover well below it. The extra current and
       simulation time are carried in the current and CI budgets.
     - the loop sizing's UGF and phase margin at the lowest and the highest loop gain,
       compared with ngspice, and the step bench
     - open
   * - R-6
     - The noise budget was not drawn up at 125 °C, where the detector's shot noise alone is
       5.6 nV/√Hz at a bleed of 20 µA, and it left out the replica and the drain bias
       resistors. With every source counted the noise is about 65 to 75 nV/√Hz at V_REF,
       over the 60 nV/√Hz of the row.
     - The budget is taken at 125 °C with every source listed, 9.0 nV/√Hz in total at the
       OTA's input with a bleed of about 30 µA. The detector's slope s is raised toward 0.8
       before anything else.
     - the ``noise`` row at every corner point, with the .noise contributions by device
       recorded at 125 °C
     - open
   * - R-7
     - A drain bias resistor of 2 kΩ on each side, seen through 66 Ω of coupling
       reactance, shunts the tank with about 4 kΩ differential. The low-Q phase range drops
       from 97° to 91°, and the worst code's tail current rises to about 2.08 mA.
     - R_b is chosen together with I_B and s, and its load is included in the low-Q tank
       model and in the current budget.
     - the core's open-loop study with the detector's load in place, and the
       ``phase_range`` row
     - open; with 4 kΩ across the extracted core the low-Q range falls from 94.6 to 87.1° at
       cap_bcs and the worst current rises from 2.05 to 2.15 mA (``pelac:miss:core_low_q_range``)
   * - R-8
     - Near the centre code one LSB is 2 to 4° of phase, so the binary cure's dip of 2.5
       to 3 LSB reads 6 to 12° against the 5° of ``lsb_step_phase``. The unary cure needs a
       thermometer decoder of about 28 devices, which would nearly double the cost of a
       simulated µs if it sat in the block.
     - The decoder can be a cell of its own, signed off separately and placed ahead of the
       block. The switched-array study weighs the two cures with the cost of each counted.
     - the switched-array study with both cures' cost, and the step bench
     - study run (Switched array of R-2); open until the step bench
   * - R-9
     - The swing is A = (c − r)·V_REF / s, so the spread of s from 0.52 to 0.58 over the
       corners moves it by +5.8 and −5.2 % against a ±3 % budget line, and by 12.8 % in all
       once mismatch is added.
     - Small detector devices, with coupling capacitors several times their node
       capacitance, bring s to 0.8 or more, which holds the spread to about ±2.4 %.
     - the detector bench's slope at every corner, and the ``amplitude`` row
     - open
   * - R-10
     - Magic extracts the class-C pair's proof cell finger by finger as 36 devices. A probe
       took about 0.9 s per device and simulated µs at a time step of T/40, so a block
       extracted that way would cost several hundred seconds a simulated µs.
     - The block's own extraction merges each row of fingers into one device of the total
       width, as the kit's KLayout LVS netlist already does (3 devices for the same pair),
       and the block is held to about 40 MOS instances.
     - a block issue recording the device count and the cost of a simulated µs of the
       first extracted block
     - met for the core: ``pelac.pex`` writes equal fingers and units with ``m``, 16 MOS and
       36 cap_cmim instances for kpex's 105 fingers and 216 units, 51.1 against 170.3 CPU s
       a simulated µs with no figure moved (Cost of the core)
