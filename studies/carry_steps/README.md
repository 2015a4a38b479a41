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
three to six runs at once on an 8-core machine that other jobs shared.

## Running

`make -j6` in this folder runs every deck in a folder of its own under build/carry_steps
(vb_unary_vb, bias_<array>_<point>, ramp_<array>_<point>, quasi_<array>_<point>, drive,
tank_<array>_<point>_<first>_<second>) with the kit's .spiceinit and PDK=ihp-sg13g2, and prints the
tables below with table.py. study.py writes the decks and deletes each tank waveform once it is read.
Every run records a digest of its array's netlist and table.py refuses runs of another version.

## Results

The runs of this section were made with `make -j6` for the two arrays before the cure and
`make -j3 CURES=unary_track` for the drawing signed off with the tracking bias; `make table`
prints them.

VB is the bias of the bottom plates and V_on the half point less VB. C out is the largest excursion
of the quasi-static capacitance outside the span over the six steps, and peak G the largest
conductance a side. Phase out is the tank's largest excursion outside the span of the two settled
phases over the six steps, at the step named. The quasi-static phases are those of that step, first
as traced and then with the capacitance held inside the span, and the loss share is the second over
the tank's excursion. Amplitude out is the largest excursion of the fixed-drive tank's amplitude over
the six steps, nearly always a dip.

| point | array | VB (mV) | V_on (mV) | half point - VDD/2 (mV) | C out (LSB) | peak G (mS) | phase out (deg) | at step | quasi-static, loss alone (deg) | loss share of the excursion (%) | amplitude out (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40_108 | drawn, plates at VSS | 0.0 | 487 | -52.8 | 4.64 | 1.25 | 22.31 | 32 to 31 | 21.27, 7.99 | 36 | 29.8 |
| tt_m40_108 | hand-set VB | 119.6 | 501 | 80.6 | 6.55 | 1.07 | 19.18 | 47 to 48 | 26.03, 5.69 | 30 | 30.1 |
| tt_m40_108 | tracking VB | 60.0 | 481 | 1.3 | 0.57 | 1.57 | 13.56 | 16 to 15 | 10.52, 10.54 | 78 | 29.8 |
| tt_m40_132 | drawn, plates at VSS | 0.0 | 487 | -172.8 | 6.65 | 0.96 | 27.86 | 32 to 31 | 27.48, 6.65 | 24 | 27.5 |
| tt_m40_132 | hand-set VB | 146.1 | 504 | -9.8 | 0.76 | 1.55 | 16.25 | 32 to 31 | 11.32, 10.07 | 62 | 30.1 |
| tt_m40_132 | tracking VB | 151.1 | 491 | -17.4 | 1.80 | 1.48 | 17.84 | 32 to 31 | 12.48, 8.27 | 46 | 28.8 |
| tt_125_108 | drawn, plates at VSS | 0.0 | 391 | -149.4 | 6.29 | 1.13 | 17.45 | 32 to 31 | 17.42, 2.66 | 15 | 19.6 |
| tt_125_108 | hand-set VB | 119.6 | 407 | -13.3 | 0.87 | 1.70 | 10.46 | 16 to 15 | 9.27, 8.46 | 81 | 22.6 |
| tt_125_108 | tracking VB | 143.1 | 394 | -2.9 | 0.29 | 1.67 | 9.92 | 16 to 15 | 7.87, 7.87 | 79 | 24.7 |
| tt_125_132 | drawn, plates at VSS | 0.0 | 391 | -269.4 | 6.74 | 1.01 | 18.93 | 32 to 31 | 18.98, 2.57 | 14 | 19.1 |
| tt_125_132 | hand-set VB | 146.1 | 411 | -103.1 | 5.67 | 1.18 | 16.29 | 32 to 31 | 15.95, 2.97 | 18 | 21.0 |
| tt_125_132 | tracking VB | 238.7 | 406 | -15.3 | 1.11 | 1.60 | 11.57 | 16 to 15 | 9.67, 8.61 | 74 | 24.1 |
| ss_m40_108 | drawn, plates at VSS | 0.0 | 542 | 1.9 | 0.70 | 1.80 | 14.16 | 16 to 15 | 11.42, 11.52 | 81 | 35.3 |
| ss_m40_108 | hand-set VB | 119.6 | 555 | 134.5 | 6.82 | 1.24 | 22.48 | 47 to 48 | 22.72, 7.50 | 33 | 29.1 |
| ss_m40_108 | tracking VB | 31.3 | 532 | 23.6 | 3.65 | 1.56 | 15.18 | 47 to 48 | 18.90, 12.01 | 79 | 37.8 |
| ss_m40_132 | drawn, plates at VSS | 0.0 | 542 | -118.1 | 6.32 | 1.15 | 28.56 | 32 to 31 | 28.56, 4.12 | 14 | 27.0 |
| ss_m40_132 | hand-set VB | 146.1 | 558 | 43.9 | 5.44 | 1.24 | 18.03 | 47 to 48 | 22.98, 9.39 | 52 | 36.7 |
| ss_m40_132 | tracking VB | 112.5 | 541 | -6.5 | 0.52 | 1.72 | 17.02 | 16 to 15 | 13.56, 13.56 | 80 | 37.5 |
| ss_125_108 | drawn, plates at VSS | 0.0 | 455 | -85.4 | 5.26 | 1.44 | 15.73 | 16 to 15 | 15.50, 6.81 | 43 | 21.4 |
| ss_125_108 | hand-set VB | 119.6 | 470 | 49.7 | 4.67 | 1.59 | 13.01 | 47 to 48 | 14.66, 6.09 | 47 | 25.9 |
| ss_125_108 | tracking VB | 103.7 | 452 | 15.5 | 1.74 | 1.85 | 9.56 | 47 to 48 | 10.51, 8.47 | 89 | 27.4 |
| ss_125_132 | drawn, plates at VSS | 0.0 | 455 | -205.3 | 6.60 | 1.18 | 19.19 | 32 to 31 | 19.36, 0.78 | 4 | 20.1 |
| ss_125_132 | hand-set VB | 146.1 | 474 | -40.3 | 3.21 | 1.68 | 14.18 | 16 to 15 | 13.36, 8.48 | 60 | 25.2 |
| ss_125_132 | tracking VB | 196.2 | 463 | -0.7 | 0.45 | 1.83 | 10.69 | 16 to 15 | 7.75, 7.75 | 72 | 28.0 |
| ff_m40_108 | drawn, plates at VSS | 0.0 | 428 | -112.1 | 6.28 | 0.92 | 20.37 | 31 to 32 | 20.04, 7.23 | 35 | 25.1 |
| ff_m40_108 | hand-set VB | 119.6 | 442 | 21.5 | 2.83 | 1.28 | 10.03 | 32 to 31 | 3.73, 7.62 | 76 | 30.9 |
| ff_m40_108 | tracking VB | 93.9 | 427 | -19.6 | 1.99 | 1.30 | 17.71 | 32 to 31 | 14.38, 10.06 | 57 | 30.6 |
| ff_m40_132 | drawn, plates at VSS | 0.0 | 428 | -232.1 | 6.78 | 0.82 | 21.39 | 48 to 47 | 21.91, 0.00 | 0 | 24.4 |
| ff_m40_132 | hand-set VB | 146.1 | 445 | -68.8 | 5.35 | 0.99 | 20.10 | 32 to 31 | 19.51, 8.10 | 40 | 27.8 |
| ff_m40_132 | tracking VB | 188.7 | 437 | -34.2 | 3.48 | 1.16 | 19.79 | 32 to 31 | 17.41, 9.37 | 47 | 30.5 |
| ff_125_108 | drawn, plates at VSS | 0.0 | 327 | -212.5 | 6.63 | 0.94 | 15.63 | 32 to 31 | 15.61, 3.52 | 22 | 16.5 |
| ff_125_108 | hand-set VB | 119.6 | 344 | -75.9 | 4.95 | 1.14 | 13.82 | 32 to 31 | 13.39, 4.25 | 31 | 19.5 |
| ff_125_108 | tracking VB | 178.9 | 337 | -24.4 | 1.93 | 1.39 | 10.49 | 16 to 15 | 9.50, 7.40 | 71 | 21.8 |
| ff_125_132 | drawn, plates at VSS | 0.0 | 327 | -332.5 | 6.80 | 0.87 | 15.81 | 31 to 32 | 15.75, 3.48 | 22 | 16.4 |
| ff_125_132 | hand-set VB | 146.1 | 348 | -165.7 | 6.43 | 0.94 | 15.69 | 32 to 31 | 15.56, 3.72 | 24 | 17.2 |
| ff_125_132 | tracking VB | 275.7 | 349 | -35.5 | 2.84 | 1.29 | 11.86 | 32 to 31 | 9.89, 4.70 | 40 | 22.0 |

| array | worst phase out | at | largest C out | MOS, rppd, cap_cmim |
|---|---|---|---|---|
| drawn, plates at VSS | 28.56° | ss_m40_132, 32 to 31 | 6.80 LSB | 10, 30, 30 |
| hand-set VB | 22.48° | ss_m40_108, 47 to 48 | 6.82 LSB | 10, 30, 30, and an ideal VB |
| tracking VB | 19.79° | ff_m40_132, 32 to 31 | 3.65 LSB | 13, 33, 31 |

Every run ended within 0.043° of its second code 1 µs after the step, and before the step the
phase moved by at most 0.0004° between 10 to 30 ns and 30 to 50 ns.

The tracking bias's sink runs under its saturation voltage wherever VB is low. At ss_m40_108 it
carries 11.1 µA of its mirror's 22.6 µA at a V_DS of 31 mV against a V_DSsat of 102 mV, and VB sits
at 31 mV where the half point wants about 8 mV. The bias draws 19.2 to 55.9 µA over the points.

The cost of a simulated µs, read from the tank runs, was 21.4 to 27.4 s (median 23.6) for the drawn
array before the cure and 30.2 to 46.4 s (median 36.8) for the tracking array, which ran while a
signoff run and the test suite shared the machine. One run of each at tt_125_108 from 31 to 32,
alone on the idle machine, gave 28.3 and 30.1 s.

## Findings

The tracking bias lowers the worst excursion over the twelve points from 28.6° to 19.8°, and the
capacitance outside the span from 6.8 to 3.7 LSB, so the drawn array takes it. It does not reach the
5° of lsb_step_phase at any point, for two reasons. The half point still lies 35 mV off VDD/2 at ff
and 1.32 V and 24 mV off at ss, −40 °C and 1.08 V (schematic), where the sink lacks headroom. The
larger part is the loss peak: with the capacitance held inside the span, the conductance of the
switches in transition alone turns the phase by 4.7 to 13.6°, 40 to 89 % of the tank's excursion at
the worst step of each point. That peak scales with the capacitance switched at the carry, 15 LSB
here, and no bias removes it.

The hand-set VB does well only near the point where it was set, and off it the excursion grows with
the distance of the half point from VDD/2. The drawn array before the cure sits near VDD/2 only at
ss, −40 °C, 1.08 V, where its threshold is highest.

The quasi-static phase differs from the tank's by up to 6.3° at the worst steps of the table, and
by under 4° at most of them, so the loss share is a quasi-static estimate. The quasi-static run sets
each state at DC, so it leaves out whatever does not settle within the ramp, such as the bottom
plates, which their bias rppd charge through up to 208 kΩ.
