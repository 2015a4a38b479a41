# Carry-step study of the switched array

Every line of the switched array ramps its switch's gate through its own RC, so at a code step whose
lines move in opposite directions the array passes through states that belong to neither code. This
study measures that excursion for the two cures of the carry step, at the steps from 31 to 32, 15 to
16 and 47 to 48 in both directions, at the corners tt, ss and ff of signoff/primitives.limits.toml.
It was run with ngspice 45 and the kit's models. The tank, the drive and the line inputs are ideal,
so these are studies and not signed-off benches.

## Arrays

| array | netlist | lines | bottom-plate bias |
|---|---|---|---|
| unary | design/primitives/switched_array.spice as drawn | D0 to D2 (weights 1, 2, 4), U0 to U6 (weight 8 each) | rppd to VSS |
| binary | binary_array.spice | D0 to D5 (weights 1 to 32) | rppd to VB |
| unary at VB | the unary netlist with its 20 bias rppd taken to VB | as unary | rppd to VB |

A code c sets Dk to bit k of c in the binary array. In the unary arrays it sets D0 to D2 to bits 0
to 2 and Uk high when c >> 3 is greater than k. The unary at VB is not a drawn cell. study.py writes
it into the build to separate the unary array's swap of 7 LSB against 8 from the place of its
switches' half point, the gate voltage at which a bit gives half its capacitance.

binary_array.spice is written by make_binary.py from pelac.sizing and shares the unary array's unit
(cap_cmim of 3.235 µm, m = weight), switches (sg13_lv_nmos, 4 µm per unit of weight in 4 µm fingers,
L = 0.13 µm) and ramp rppd (0.5 by 400 µm). Each line's ramp cap_cmim is sizing.ramp_mim_side of its
weight, as in the schematic, which is one gate node for every line less the switch's gate at
1.46 fF/µm. The product R(C_ramp + C_gate) is then equal across lines as far as that gate
capacitance holds over the swing, and the measured ramps show D5 about 6 % faster than D0 at tt. The
sides run from 24.83 µm on D0 to 22.275 µm on D5. The bias rppd are 50 µm per unit of weight, as in
the schematic, but without its upper limit of 400 µm, so D4 and D5 take 800 and 1600 µm. With the
limit, an earlier run of this study read a static step of 3.1 LSB from code 31 to 32 at tt, because
the body capacitance of the two MSBs' bias rppd no longer scaled with their weight.

VB is vdd times a fixed ratio, as a divider from VDD would set it. The ratio was found at tt by
bisection, as in studies/review2, so that the array reads 31.5 LSB with every gate at VDD/2, and it
is held at ss and ff. It is 0.11102 for the binary array and 0.11071 for the unary at VB.

## Method

The gate ramps come from a transient of each array with no RF, in which every line steps from 0 to
vdd and back. Each line's time constant is its 10 to 90 % time over ln 9, taken separately for its
rising and its falling edge.

In the quasi-static run the lines are set at DC to the RC exponentials of the step, vdd(1 − e^(−t/τ))
on a rising line and vdd·e^(−t/τ) on a falling one, and a one-point .ac at 2.4 GHz reads the
differential admittance every 2 ns over seven time constants. The capacitance a side is
2 Im(Y_diff)/ω and the conductance a side 2 Re(Y_diff). One LSB is (C63 − C0)/63 at that corner,
and the span of a step is the two codes' static readings. The time out is the time spent more than
0.5 LSB outside the span.

In the tank each side of the array has 3.75 nH (ideal) and 7.07 Ω (Q = 8 at 27 °C, tc1 = 3800e-6) to
a VDD source, 2 kΩ to VDD and the fixed capacitance of sizing.size_tank(array_off=SWITCHED_OFF_F),
428 fF, to ground. A differential current of 0.635 mA at 2.4 GHz drives P and N. It was set on the
unary array at tt and code 31 for 0.2 V peak a side and is held for every run. The lines start at
the first code and step at 50 ns to the second, at CMOS levels of the corner's vdd with 1 ns edges.
The run goes on for 1 µs after the step with a maximum time step of T/40.

pelac.waveform takes the fundamental of V(P, N) and of the drive over every period. A code's settled
phase and amplitude are the means over 30 to 50 ns of the run that starts at that code, and the
phase excursion is read against the span of the two settled phases. More capacitance lowers the
phase, so a capacitance peak reads as phase below. The amplitude excursion is given in per cent of
the settled amplitude that it passes. Before the step the phase moved by at most 0.0003° between
10 to 30 ns and 30 to 50 ns, and 1 µs after it every run was within 0.11° of its second code.

The cost of a simulated µs is ngspice's wall time over the 1.05 µs of a tank run, with one thread.
Three runs went at once on an 8-core machine that other jobs shared.

## Running

`make -j3` in this folder writes binary_array.spice when pelac.sizing changes, runs every deck in a
folder of its own under build/carry_steps (vb_<array>, ramp_<array>_<corner>,
quasi_<array>_<corner>, drive, tank_<array>_<corner>_<first>_<second>, decoder) with the kit's
.spiceinit and PDK=ihp-sg13g2, and prints the tables below with table.py. study.py writes the decks
and deletes each tank waveform once it is read. Every run records a digest of its array's netlist
and the fixed capacitance, and table.py refuses runs of another version. The whole study took
11 minutes.

## Results

The phase of one LSB is the settled phase step from code 31 to 32.

| array | corner | LSB (fF) | LSB at 31 to 32 (deg) | phase at 31 (deg) | amplitude at 31 (V) | ramp 10 to 90 % (ns) | VB (mV) |
|---|---|---|---|---|---|---|---|
| unary | tt | 12.36 | 3.85 | 26.9 | 0.200 | 422 to 427 |  |
| unary | ss | 13.80 | 3.72 | 6.3 | 0.170 | 517 to 525 |  |
| unary | ff | 10.90 | 2.91 | 46.2 | 0.196 | 343 to 347 |  |
| binary | tt | 12.44 | 4.04 | 27.5 | 0.194 | 404 to 426 | 133.2 |
| binary | ss | 13.88 | 4.08 | 7.4 | 0.165 | 486 to 525 | 119.9 |
| binary | ff | 10.98 | 2.88 | 46.4 | 0.191 | 336 to 348 | 146.5 |
| unary at VB | tt | 12.41 | 3.81 | 27.0 | 0.197 | 421 to 426 | 132.9 |
| unary at VB | ss | 13.84 | 3.64 | 6.8 | 0.167 | 516 to 525 | 119.6 |
| unary at VB | ff | 10.95 | 2.90 | 46.3 | 0.194 | 341 to 345 | 146.1 |

| array | corner | step | C above (LSB) | C below (LSB) | time out, above and below (ns) | peak G (mS) | phase above (deg) | phase below (deg) | amplitude above, below (%) | cost (s/µs) |
|---|---|---|---|---|---|---|---|---|---|---|
| unary | tt | 31 to 32 | 6.49 | 0.00 | 137, 0 | 0.96 | 0.02 | 22.53 | 0.0, 13.9 | 35.7 |
| unary | tt | 32 to 31 | 6.48 | 0.00 | 128, 0 | 0.96 | 0.00 | 22.79 | 0.0, 13.6 | 35.2 |
| unary | tt | 15 to 16 | 6.49 | 0.00 | 137, 0 | 0.90 | 0.01 | 13.30 | 15.2, 2.8 | 36.5 |
| unary | tt | 16 to 15 | 6.48 | 0.00 | 128, 0 | 0.90 | 0.00 | 13.05 | 16.3, 2.4 | 32.9 |
| unary | tt | 47 to 48 | 6.49 | 0.00 | 137, 0 | 1.03 | 1.27 | 10.72 | 0.0, 23.7 | 32.2 |
| unary | tt | 48 to 47 | 6.48 | 0.00 | 128, 0 | 1.03 | 1.35 | 11.24 | 0.0, 23.7 | 32.1 |
| unary | ss | 31 to 32 | 5.26 | 0.00 | 131, 0 | 1.30 | 0.02 | 13.47 | 0.0, 21.1 | 32.7 |
| unary | ss | 32 to 31 | 5.18 | 0.00 | 120, 0 | 1.32 | 0.00 | 14.15 | 0.0, 20.7 | 31.6 |
| unary | ss | 15 to 16 | 5.26 | 0.00 | 131, 0 | 1.18 | 0.01 | 15.59 | 0.0, 6.7 | 31.6 |
| unary | ss | 16 to 15 | 5.18 | 0.00 | 120, 0 | 1.19 | 0.00 | 15.73 | 0.0, 6.3 | 39.5 |
| unary | ss | 47 to 48 | 5.26 | 0.00 | 131, 0 | 1.43 | 2.38 | 2.44 | 0.0, 21.4 | 36.9 |
| unary | ss | 48 to 47 | 5.18 | 0.00 | 120, 0 | 1.44 | 2.40 | 3.10 | 0.0, 21.3 | 35.4 |
| unary | ff | 31 to 32 | 6.78 | 0.00 | 142, 0 | 0.78 | 0.02 | 20.19 | 18.7, 6.3 | 37.4 |
| unary | ff | 32 to 31 | 6.78 | 0.00 | 136, 0 | 0.78 | 0.00 | 20.03 | 19.7, 5.6 | 38.6 |
| unary | ff | 15 to 16 | 6.78 | 0.00 | 142, 0 | 0.75 | 0.01 | 10.02 | 20.5, 1.3 | 39.4 |
| unary | ff | 16 to 15 | 6.78 | 0.00 | 136, 0 | 0.75 | 0.00 | 9.68 | 20.9, 0.9 | 33.1 |
| unary | ff | 47 to 48 | 6.78 | 0.00 | 142, 0 | 0.82 | 0.02 | 21.09 | 0.0, 24.1 | 32.1 |
| unary | ff | 48 to 47 | 6.78 | 0.00 | 136, 0 | 0.82 | 0.01 | 21.39 | 0.0, 24.4 | 33.3 |
| binary | tt | 31 to 32 | 0.73 | 1.42 | 7, 32 | 5.82 | 0.02 | 18.95 | 0.0, 60.7 | 20.4 |
| binary | tt | 32 to 31 | 0.02 | 5.34 | 0, 96 | 5.71 | 0.00 | 32.74 | 0.0, 58.9 | 22.0 |
| binary | tt | 15 to 16 | 0.01 | 0.88 | 0, 24 | 2.91 | 0.01 | 17.52 | 0.0, 25.4 | 24.4 |
| binary | tt | 16 to 15 | 0.01 | 1.31 | 0, 55 | 2.90 | 0.00 | 24.83 | 0.0, 15.4 | 23.9 |
| binary | tt | 47 to 48 | 0.01 | 0.88 | 0, 24 | 3.04 | 10.90 | 0.00 | 0.0, 41.7 | 23.6 |
| binary | tt | 48 to 47 | 0.01 | 1.31 | 0, 55 | 3.03 | 4.99 | 0.00 | 0.0, 43.6 | 25.8 |
| binary | ss | 31 to 32 | 0.00 | 18.78 | 0, 171 | 5.08 | 16.29 | 0.00 | 0.0, 60.0 | 21.9 |
| binary | ss | 32 to 31 | 0.00 | 23.88 | 0, 220 | 4.12 | 10.59 | 0.00 | 0.0, 60.8 | 22.1 |
| binary | ss | 15 to 16 | 0.00 | 9.66 | 0, 141 | 2.42 | 0.01 | 4.28 | 0.0, 35.7 | 20.5 |
| binary | ss | 16 to 15 | 0.00 | 10.66 | 0, 168 | 2.23 | 0.00 | 6.29 | 0.0, 34.7 | 20.1 |
| binary | ss | 47 to 48 | 0.00 | 9.66 | 0, 141 | 2.72 | 25.78 | 0.00 | 0.0, 21.5 | 20.2 |
| binary | ss | 48 to 47 | 0.00 | 10.66 | 0, 168 | 2.53 | 21.46 | 0.00 | 0.0, 26.7 | 20.0 |
| binary | ff | 31 to 32 | 24.25 | 0.00 | 66, 0 | 3.47 | 0.02 | 62.25 | 0.0, 40.0 | 19.8 |
| binary | ff | 32 to 31 | 23.53 | 0.00 | 61, 0 | 3.55 | 0.00 | 74.01 | 0.0, 36.1 | 22.7 |
| binary | ff | 15 to 16 | 11.49 | 0.00 | 59, 0 | 1.79 | 0.01 | 26.33 | 9.0, 4.4 | 21.9 |
| binary | ff | 16 to 15 | 11.59 | 0.00 | 58, 0 | 1.78 | 0.00 | 25.70 | 27.0, 2.8 | 21.2 |
| binary | ff | 47 to 48 | 11.49 | 0.00 | 59, 0 | 1.85 | 0.04 | 18.84 | 0.0, 47.1 | 20.3 |
| binary | ff | 48 to 47 | 11.59 | 0.00 | 58, 0 | 1.84 | 0.00 | 27.36 | 0.0, 44.5 | 20.2 |
| unary at VB | tt | 31 to 32 | 0.00 | 0.37 | 0, 0 | 1.54 | 0.02 | 7.64 | 0.0, 25.8 | 34.6 |
| unary at VB | tt | 32 to 31 | 0.00 | 0.45 | 0, 0 | 1.53 | 0.00 | 9.76 | 0.0, 24.5 | 38.4 |
| unary at VB | tt | 15 to 16 | 0.00 | 0.37 | 0, 0 | 1.45 | 0.01 | 10.25 | 0.0, 11.4 | 34.2 |
| unary at VB | tt | 16 to 15 | 0.00 | 0.45 | 0, 0 | 1.45 | 0.00 | 11.45 | 0.0, 9.0 | 39.9 |
| unary at VB | tt | 47 to 48 | 0.00 | 0.37 | 0, 0 | 1.62 | 4.72 | 0.00 | 0.0, 25.2 | 33.8 |
| unary at VB | tt | 48 to 47 | 0.00 | 0.45 | 0, 0 | 1.62 | 3.53 | 0.00 | 0.0, 25.9 | 40.0 |
| unary at VB | ss | 31 to 32 | 0.00 | 4.42 | 0, 108 | 1.43 | 5.45 | 0.00 | 0.0, 25.5 | 31.3 |
| unary at VB | ss | 32 to 31 | 0.00 | 4.67 | 0, 124 | 1.38 | 4.44 | 0.00 | 0.0, 25.9 | 31.2 |
| unary at VB | ss | 15 to 16 | 0.00 | 4.42 | 0, 108 | 1.26 | 0.01 | 2.60 | 0.0, 20.6 | 30.7 |
| unary at VB | ss | 16 to 15 | 0.00 | 4.67 | 0, 124 | 1.22 | 0.00 | 2.91 | 0.0, 20.3 | 30.8 |
| unary at VB | ss | 47 to 48 | 0.00 | 4.42 | 0, 108 | 1.59 | 13.01 | 0.00 | 0.0, 10.0 | 30.9 |
| unary at VB | ss | 48 to 47 | 0.00 | 4.67 | 0, 124 | 1.55 | 12.44 | 0.00 | 0.0, 11.3 | 31.6 |
| unary at VB | ff | 31 to 32 | 5.33 | 0.00 | 53, 0 | 0.95 | 0.02 | 19.57 | 0.0, 8.0 | 31.3 |
| unary at VB | ff | 32 to 31 | 5.35 | 0.00 | 51, 0 | 0.95 | 0.00 | 20.10 | 1.1, 6.9 | 31.3 |
| unary at VB | ff | 15 to 16 | 5.33 | 0.00 | 53, 0 | 0.90 | 0.01 | 11.60 | 7.7, 1.9 | 31.5 |
| unary at VB | ff | 16 to 15 | 5.35 | 0.00 | 51, 0 | 0.90 | 0.00 | 11.03 | 10.9, 1.3 | 34.3 |
| unary at VB | ff | 47 to 48 | 5.33 | 0.00 | 53, 0 | 0.99 | 0.02 | 12.27 | 0.0, 27.8 | 37.3 |
| unary at VB | ff | 48 to 47 | 5.35 | 0.00 | 51, 0 | 0.99 | 0.00 | 14.47 | 0.0, 26.8 | 38.2 |

## Device counts

| cell | MOS | rppd | cap_cmim |
|---|---|---|---|
| switched_array (unary) | 10 | 30 | 30 |
| binary_array | 6 | 18 | 18 |
| thermometer3 | 40 | 0 | 0 |

The decoder, design/primitives/thermometer3.spice, was run alone at tt with its eight codes stepped
over 1 µs at a maximum step of T/40. Every output was at the right level at every code, and the run
cost 49.0 s a simulated µs.

## Findings

Neither cure holds the 5° of lsb_step_phase at any corner. The unary array has the lower excursion
at its worst corner, 22.8° at tt against 74.0° for the binary array at ff.

The unary array as drawn has its half point well below VDD/2 (133 mV on its bottom plates moves it
there), so where the ramps cross the rising unit and the falling 7 LSB are both mostly on. It rises
by 5.2 to 6.8 LSB for 120 to 142 ns at every corner, and its swap of 7 LSB against 8 bounds the
excursion whatever the corner does. Moved to VDD/2 at tt, the unary array keeps within 0.45 LSB
there, but the fixed ratio of VB does not follow the switches, so it dips 4.7 LSB at ss and peaks
5.4 LSB at ff.

The binary array's half point moves the same way, but the carry swaps 31 LSB against 32. It dips by
up to 24 LSB for up to 220 ns at ss and peaks by up to 24 LSB at ff. In the tank it departs from the
quasi-static result as well. A rerun of tank_binary_tt_32_31 that also saved D5's bottom plate
showed it pulled from 134 to 53 mV by the falling gate and back only to 104 mV 1 µs after the step,
because its 832 kΩ bias rppd restores it slowly. D5 then stays on longer than the quasi-static run
assumes, and its dip of 5.3 LSB reads in the tank as 33° below the span, the sign of a peak. The
unary unit's bottom plate has a quarter of that resistance and a quarter of that capacitance. The
binary array's conductance reaches 5.8 mS a side against the tank's own 2.7 mS, and its amplitude
falls by up to 61 % on the carry, against at most 28 % for the unary arrays.

The unary array alone in the ideal tank costs 31.6 to 39.5 s a simulated µs (34 in the median) and
the binary array 19.8 to 25.8 (21.5), against the 18 s to which the whole extracted block is held for
a CI run on 2 cores. At the median the 286 simulated µs of the CI budget take about 163 core-minutes
for the unary array alone, about 60 more than the binary array's. On 2 cores that is some 30 minutes
more per CI run, before any other device of the block. The decoder adds nothing to the block's runs
as a cell of its own, and would add about 49 s/µs inside it.
