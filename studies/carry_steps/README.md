# Carry-step study of the switched array

Every line of the switched array ramps its switch's gate through its own RC, so at a code step whose
lines move in opposite directions the array passes through states that belong to neither code. A
switch gives half its capacitance where its on-resistance equals the reactance of its units, at a
gate-source voltage V_on above its bottom plates' level VB. The rising and the falling ramps cross at
VDD/2, so the array holds the span of the two codes only if VB + V_on sits at VDD/2. This study
measures the excursion for three biases of the unary array at the twelve corner points of the block's
rows, for the steps from 31 to 32, 15 to 16 and 47 to 48 in both directions. It was run with ngspice
45 and the kit's models. The tank, the drive and the line inputs are ideal, so these are studies and
not signed-off benches.

## Arrays

| array | netlist | lines | bottom-plate bias |
|---|---|---|---|
| drawn, plates at VSS (second attempt) | unary_array.spice, the drawn array before the tracking bias | D0 to D2 (weights 1, 2, 4), U0 to U6 (weight 8 each) | rppd to VSS |
| hand-set VB | the same, written by study.py into the build with its 20 bias rppd taken to a pin VB | as above | a fixed ratio of vdd |
| tracking VB (third attempt) | design/primitives/switched_array.spice as drawn and signed off | as above | rppd to the tracking bias inside the cell |

A code c sets D0 to D2 to bits 0 to 2 and Uk high when c >> 3 is greater than k. unary_array.spice
is the schematic of the cell as it was signed off before the tracking bias, with 4 µm switch fingers,
kept so that both attempts can be run side by side. The hand-set ratio was found at tt, 27 °C and
1.2 V by bisection so that the array reads 31.5 LSB with every gate at VDD/2, and it is held at every
point. The tracking bias is described in the chapter Switched array and decoder of the documentation.

The binary array of the first attempt (binary_array.spice, written by make_binary.py from
pelac.sizing, rppd to a hand-set VB) still runs with `make CURES=binary`. It was compared with the
unary array at tt, ss and ff of the primitives in an earlier run of this study, whose figures the
design review's Switched array section gives.

## Corner points

The points are every process corner of signoff/phase_shifter.limits.toml (tt; ss with res and cap
wcs; ff with res and cap bcs) at the temperatures and supplies of the row lsb_step_phase in
signoff/phase_shifter.toml, −40 and 125 °C and 1.08 and 1.32 V. They are named process_temperature_supply,
for example ss_m40_108.

## Method

The bias run sets the array at DC and reads VB, then finds by bisection the common gate level at which
the array reads half its range at 2.4 GHz (the half point). V_on is the half point less VB. For the
tracking bias it also reads the sink's current and its saturation voltage V_DSsat.

The gate ramps come from a transient of each array with no RF, in which every line steps from 0 to
vdd and back. Each line's time constant is its 10 to 90 % time over ln 9, taken separately for its
rising and its falling edge.

In the quasi-static run the lines are set at DC to the RC exponentials of the step, vdd(1 − e^(−t/τ))
on a rising line and vdd·e^(−t/τ) on a falling one, and a one-point .ac at 2.4 GHz reads the
differential admittance every 2 ns over seven time constants. The capacitance a side is
2 Im(Y_diff)/ω and the conductance a side 2 Re(Y_diff). One LSB is (C63 − C0)/63 at that point,
and the span of a step is the two codes' static readings. The time out is the time spent more than
0.5 LSB outside the span.

In the tank each side of the array has 3.75 nH (ideal) and 7.07 Ω (Q = 8 at 27 °C, tc1 = 3800e-6) to
a VDD source, 2 kΩ to VDD and a fixed capacitance of 428 fF to ground, as pelac.sizing gave it for the
array before the tracking bias. A differential current of 0.638 mA at 2.4 GHz drives P and N. It was
set on the drawn array at tt, 27 °C, 1.2 V and code 31 for 0.2 V peak a side and is held for every
run. The lines start at the first code and step at 50 ns to the second, at CMOS levels of the point's
vdd with 1 ns edges. The run goes on for 1 µs after the step with a maximum time step of T/40.

pelac.waveform takes the fundamental of V(P, N) and of the drive over every period. A code's settled
phase and amplitude are the means over 30 to 50 ns of the run that starts at that code, and the
phase excursion is read against the span of the two settled phases. More capacitance lowers the
phase. The amplitude excursion is given in per cent of the settled amplitude that it passes.

The loss peak's share is found from the quasi-static trace. The phase of a side of the same tank is
computed from each point's capacitance and conductance, once as traced and once with the capacitance
held inside the span of the two codes, so that only the conductance moves it. The share is the
excursion of the second over the tank's measured excursion.

The cost of a simulated µs is ngspice's wall time over the 1.05 µs of a tank run, with one thread,
six runs at once on an 8-core machine that other jobs shared.

## Running

`make -j6` in this folder runs every deck in a folder of its own under build/carry_steps
(vb_unary_vb, bias_<array>_<point>, ramp_<array>_<point>, quasi_<array>_<point>, drive,
tank_<array>_<point>_<first>_<second>) with the kit's .spiceinit and PDK=ihp-sg13g2, and prints the
tables below with table.py. study.py writes the decks and deletes each tank waveform once it is read.
Every run records a digest of its array's netlist and table.py refuses runs of another version.

## Results

RESULTS
