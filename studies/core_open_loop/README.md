# Open-loop study of the class-C core

The core is the class-C pair with its tail capacitor, gate coupling and bias, the spiral and the
switched array, without the amplitude control. This study drives it open loop at every code and
corner point with the tail current that gives 0.8 Vpp differential at that code, and reads the
phase range, the tail current each code needs, the tank's impedance, the common-mode second
harmonic of DR-10, the low-Q case of DR-13 with and without the detector's load of R-7, and
pelac.sizing's figures against all of these. It was run with ngspice 45 and the kit's models. The
tail is an ideal current source and the inputs, supplies and driver bias are ideal, so these are
studies and not signed-off benches.

## Bench

| part | as run |
|---|---|
| core | core.spice of the phase shifter's design (`NETLIST=schematic`), or the extraction build/pex/core.spice (`NETLIST=extracted`) |
| spiral | the full model (L, R with tc1, capacitance) with the schematic, the L and R model with the extraction, which brings the capacitance |
| input | 2.4 GHz sine of 0.2 V peak on each of INP and INN, in antiphase |
| tail | ideal current source from TAIL to ground |
| load | the PA driver on OUTP and OUTN, its supply an ideal 1.2 V and its bias an ideal 0.55 V |
| lines | D0 to D2 the code's three LSBs, U_k at VDD when k is under code >> 3 |
| detector's load | 4 kΩ across OUTP and OUTN at the points named _load only, an ideal resistor of the study |

## Points

The twelve corner points are every process corner of the block's limits (tt; ss with res and cap
wcs; ff with res and cap bcs) at the temperatures and supplies of the phase_range row, −40 and
125 °C and 1.08 and 1.32 V. They are named process_temperature_supply, for example ss_m40_108.
tt_27_120 is the reference. The low-Q case of DR-13 is tt MOS with res_typ at 125 °C and 1.2 V,
every resistor of the spiral model 1.3 times its value (a copy in the point's run folder), at
cap_wcs (low_q_wcs) and cap_bcs (low_q_bcs). tt_27_120_load, low_q_wcs_load and low_q_bcs_load add
the detector's load.

## Method

Each point runs its 64 codes in turn. Code 0 starts from pelac.sizing's tail_current and every
other code from the currents of the two codes before it, extrapolated. Search runs of
40 ns at a maximum step of T/40 read the differential amplitude by a DFT over the last 24 periods,
and the current is corrected in proportion and then by secant until the amplitude is within 0.3 %
of 0.8 Vpp, in at most eight runs. One measured run of 60 ns at that current follows, read over its
last 48 periods. It must read within 1 % of 0.8 Vpp and differ from the 48 periods before by under
0.5 % in amplitude and 0.2° in phase. A failed ngspice run, a search that does not converge or a
measured run that misses either test stops the point, and the table refuses a point that is missing
or was run on another version of the netlists.

The phase is that of the fundamental of V(OUTP, OUTN) against that of V(INP, INN). Each code's
phase is taken relative to code 0 and wrapped into (−180°, 180°], and the range is the largest
minus the smallest of these.

|Z| is the fundamental of V(OUTP, OUTN) over the fundamental of the differential current that the
pair's channels draw, (i_D1 − i_D2)/2 with M1's drain on OUTN, so that I_T = V_peak / (η·|Z|) holds
exactly with η the fundamental of that current over I_T. The measured run also holds an .ac at its
DC point with a differential 1 A across OUTP and OUTN, which codes.csv gives as well.

The common-mode voltage at 4.8 GHz is the second harmonic of (V(OUTP) + V(OUTN))/2. V(TAIL) and
the gate level (the mean of both gates) are means over the measured window.

pelac.sizing is compared through the tank that `size_tank(array_off=SWITCHED_OFF_F)` sizes: its
phase_range and its tail_current (η = 0.85) at each point's temperature, MIM factor (1.1 at wcs,
0.9 at bcs) and spiral resistance. The sized tank holds the detector's 4 kΩ, so it is taken with
that shunt at the _load points and without it at the others.

## Running

`make -j4` in this folder runs each point in a folder of its own under
build/core_open_loop/schematic, four at once, each ngspice with one thread, and prints the tables
that it writes to tables.md there; codes.csv holds every code. Each point first copies the core,
spiral and driver netlists into its folder, so a netlist that is rewritten during a run cannot mix
two versions within a point. `make NETLIST=extracted -j4` does the same on build/pex/core.spice
under build/core_open_loop/extracted. If the extraction keeps no net named GA and GB, the gates are
given as `GATES='x1.<net> x1.<net>'`.

## Results on the extraction

The core is signed off on its extraction, so these are the figures that stand. They come from one
run of `make -j6 NETLIST=extracted` in this folder on 2026-12-23, on build/pex/core.spice as
`make pex` wrote it from the layout with the gate labels (sha256 starting 76c7d80c138f4945), the L
and R model of the spiral (093892b529695dcc) and the PA driver (5b7477113d2aa4c3): 3293 ngspice
runs, 154.8 simulated µs, 61 to 65 s a simulated µs with each run's start-up. `make table
NETLIST=extracted` prints the tables again, and build/core_open_loop/extracted/codes.csv holds every
code.

| point | range (deg) | code 0 (deg) | code 63 (deg) | worst I_T (mA) | at code | least I_T (mA) | at code | abs Z at worst (ohm) | eta at worst | CM 4.8 GHz code 0 (mV) | code 63 (mV) | largest (mV) | at code | V(TAIL) at worst (mV) | gate at worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40_108 | 136.99 | 68.04 | -68.96 | 1.678 | 0 | 0.341 | 33 | 320.1 | 0.744 | 9.88 | 8.02 | 9.88 | 0 | 293.7 | 811.1 |
| tt_m40_132 | 138.02 | 68.18 | -69.84 | 1.696 | 0 | 0.329 | 34 | 318.1 | 0.741 | 9.76 | 7.88 | 9.76 | 0 | 460.6 | 991.0 |
| tt_125_108 | 113.09 | 57.30 | -55.79 | 1.876 | 0 | 0.695 | 31 | 318.6 | 0.668 | 8.20 | 7.59 | 8.20 | 0 | 359.4 | 810.7 |
| tt_125_132 | 114.26 | 57.53 | -56.73 | 1.894 | 0 | 0.673 | 31 | 316.5 | 0.666 | 8.05 | 7.46 | 8.05 | 0 | 527.9 | 990.6 |
| ss_m40_108 | 140.65 | 68.07 | -72.58 | 1.585 | 0 | 0.339 | 27 | 331.2 | 0.762 | 10.23 | 10.38 | 10.38 | 63 | 255.5 | 811.3 |
| ss_m40_132 | 141.73 | 68.22 | -73.51 | 1.601 | 0 | 0.325 | 29 | 329.1 | 0.759 | 10.13 | 10.21 | 10.21 | 63 | 422.5 | 991.2 |
| ss_125_108 | 118.93 | 57.03 | -61.90 | 1.848 | 63 | 0.681 | 27 | 316.7 | 0.684 | 8.40 | 9.22 | 9.22 | 63 | 312.0 | 810.8 |
| ss_125_132 | 120.18 | 57.28 | -62.90 | 1.830 | 63 | 0.660 | 27 | 319.4 | 0.684 | 8.27 | 9.03 | 9.03 | 63 | 482.1 | 990.7 |
| ff_m40_108 | 130.40 | 68.29 | -62.10 | 1.762 | 0 | 0.340 | 41 | 308.8 | 0.735 | 9.87 | 5.88 | 9.87 | 0 | 336.6 | 811.0 |
| ff_m40_132 | 131.39 | 68.43 | -62.96 | 1.780 | 0 | 0.330 | 41 | 307.0 | 0.731 | 9.74 | 5.78 | 9.74 | 0 | 503.7 | 990.9 |
| ff_125_108 | 103.75 | 57.84 | -45.91 | 1.994 | 0 | 0.700 | 39 | 306.4 | 0.655 | 8.23 | 6.02 | 8.23 | 0 | 400.9 | 810.6 |
| ff_125_132 | 104.77 | 58.06 | -46.71 | 2.011 | 0 | 0.681 | 39 | 304.6 | 0.653 | 8.08 | 5.95 | 8.08 | 0 | 569.7 | 990.5 |
| tt_27_120 | 127.44 | 63.78 | -63.67 | 1.741 | 0 | 0.463 | 33 | 318.9 | 0.720 | 9.26 | 7.96 | 9.26 | 0 | 405.7 | 900.9 |
| tt_27_120_load | 117.86 | 59.85 | -58.01 | 1.797 | 0 | 0.607 | 33 | 311.1 | 0.715 | 9.28 | 8.22 | 9.28 | 0 | 402.3 | 900.9 |
| low_q_wcs | 108.89 | 50.90 | -57.99 | 2.059 | 63 | 0.875 | 25 | 294.2 | 0.661 | 8.49 | 9.68 | 9.68 | 63 | 435.8 | 900.6 |
| low_q_wcs_load | 102.00 | 47.50 | -54.49 | 2.167 | 63 | 1.036 | 26 | 283.2 | 0.653 | 8.58 | 9.80 | 9.80 | 63 | 430.2 | 900.6 |
| low_q_bcs | 94.61 | 53.32 | -41.29 | 2.053 | 0 | 0.881 | 39 | 300.9 | 0.648 | 8.36 | 6.80 | 8.36 | 0 | 433.1 | 900.6 |
| low_q_bcs_load | 87.12 | 50.05 | -37.07 | 2.152 | 0 | 1.049 | 35 | 290.6 | 0.640 | 8.39 | 7.07 | 8.39 | 0 | 428.0 | 900.6 |

The ranges at the twelve corner points agree with the phase bench of signoff's run on the same
extraction to 0.02°. The extraction holds the capacitance that the schematic lacks, so the
resonance sits at code 22 to 36 and the worst code is code 0 or 63. η is 0.64 to 0.84 over the
codes and points, lowest at 125 °C and at the end codes. The common-mode voltage at 4.8 GHz is 3.2
to 10.4 mV over the codes, and 8.0 to 10.4 mV at code 0 or 63, over the 4 mV goal of DR-10.

Against pelac.sizing the range is within 10 % at every point (−2.5 to −9.8 %), and the worst tail
current misses by +7.1 to +48.8 %, above all at ff and at cap_bcs, where code 0 lies furthest from
resonance. The causes: η at the worst code is 0.64 to 0.76 against the 0.85 that tail_current
takes (+12 to +33 %), and at code 0 the tank's angle is 57 to 68° at the corner points, where the sizing's model and the
extraction part most. The largest |Z| is 13 to 20 % over the sizing's, so near resonance the sizing
overstates the current.

## Results on the schematic

The figures of this section come from one run of `make -j4` in this folder on 2026-12-23, on the
schematic netlist: core.spice as generated from core.sch (sha256 starting fa0c9696d9a2f932), the
full spiral model (1c09ee1eea9533e7) and the PA driver (5b7477113d2aa4c3). `make table` prints them
again with the per-code comparison, and codes.csv holds every code. The schematic holds no wiring
and no spiral capacitance from the layout, so its resonance sits far above the extraction's.

The worst code is code 0 at every point, and the largest common-mode voltage at 4.8 GHz is at code
0 as well. The phases of codes 0 and 63 are absolute, the others relative to code 0; |Z| and η
are those of the worst code, and V(TAIL) is its mean tail-node voltage.

| point | range | code 0 | code 63 | worst I_T (mA) | least I_T (mA), at code | abs Z at worst (Ω) | η at worst | CM at 4.8 GHz, code 0 (mV) | code 63 (mV) | V(TAIL) at worst (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40_108 | 133.7° | +77.4° | -56.4° | 2.71 | 0.359, 51 | 205 | 0.72 | 13.0 | 5.5 | 259 |
| tt_m40_132 | 134.9° | +77.4° | -57.4° | 2.74 | 0.347, 51 | 204 | 0.72 | 12.8 | 5.4 | 425 |
| tt_125_108 | 110.5° | +69.3° | -41.2° | 3.01 | 0.699, 51 | 206 | 0.64 | 10.7 | 6.1 | 318 |
| tt_125_132 | 111.5° | +69.4° | -42.1° | 3.05 | 0.675, 51 | 205 | 0.64 | 10.5 | 6.0 | 485 |
| ss_m40_108 | 143.7° | +77.8° | -66.0° | 2.63 | 0.361, 45 | 207 | 0.73 | 13.5 | 7.8 | 219 |
| ss_m40_132 | 144.9° | +77.8° | -67.1° | 2.66 | 0.346, 47 | 206 | 0.73 | 13.3 | 7.7 | 385 |
| ss_125_108 | 122.5° | +69.6° | -52.8° | 2.92 | 0.693, 43 | 209 | 0.66 | 10.9 | 7.7 | 271 |
| ss_125_132 | 123.7° | +69.7° | -53.9° | 2.95 | 0.669, 45 | 207 | 0.65 | 10.7 | 7.6 | 438 |
| ff_m40_108 | 108.3° | +77.3° | -31.1° | 2.76 | 0.355, 59 | 203 | 0.71 | 12.9 | 3.7 | 305 |
| ff_m40_132 | 108.9° | +77.3° | -31.5° | 2.79 | 0.344, 59 | 202 | 0.71 | 12.7 | 3.7 | 472 |
| ff_125_108 | 90.1° | +69.1° | -21.0° | 3.09 | 0.698, 59 | 203 | 0.64 | 10.7 | 4.7 | 364 |
| ff_125_132 | 90.6° | +69.3° | -21.3° | 3.12 | 0.679, 59 | 202 | 0.63 | 10.5 | 4.7 | 532 |
| tt_27_120 | 123.8° | +74.2° | -49.6° | 2.80 | 0.473, 51 | 205 | 0.70 | 12.2 | 5.8 | 369 |
| tt_27_120_load | 114.1° | +71.4° | -42.7° | 2.85 | 0.611, 51 | 203 | 0.69 | 12.1 | 6.3 | 367 |
| low_q_wcs | 114.1° | +65.3° | -48.8° | 2.97 | 0.872, 43 | 209 | 0.65 | 11.2 | 8.4 | 404 |
| low_q_wcs_load | 107.6° | +62.7° | -44.9° | 3.04 | 1.021, 43 | 205 | 0.64 | 11.2 | 8.6 | 401 |
| low_q_bcs | 84.9° | +65.9° | -19.0° | 3.12 | 0.868, 57 | 203 | 0.63 | 10.9 | 5.8 | 397 |
| low_q_bcs_load | 79.7° | +63.3° | -16.4° | 3.20 | 1.022, 55 | 199 | 0.63 | 10.9 | 6.3 | 394 |

The gate level is 0.75 VDD at every point and code, set by the bias divider: 810.4 to 810.9 mV at
1.08 V, 900.3 to 900.6 mV at 1.2 V and 990.3 to 990.8 mV at 1.32 V. The phase falls with every code
step at every point, by 0.08 to 7.9°. Every measured run read 0.798 to 0.802 Vpp and moved by under
0.006 % and 0.004° between its last two windows; 565 codes needed one search run, 527 two, 42 three
and 18 four. The .ac at the DC point reads |Z| 3 to 21 % under the fundamentals' ratio, and its angle
−4 to +23° off, because the pair loads the tank there at its DC current in saturation.

## The schematic against pelac.sizing

The resonant code is where the tank's angle passes zero, between two codes; the largest |Z_d| is
the sizing's at its resonance and the largest ngspice |Z| over the codes. A difference is ngspice's
over the sizing's.

| point | sizing range | difference | sizing worst I_T (mA), at code | difference | largest difference over the codes, at code | resonant code, sizing | ngspice | largest abs Z_d, sizing (Ω) | ngspice (Ω) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40_108 | 144.9° | -7.7 % | 1.30, 0 | +108 % | +187 %, 27 | 32.2 | 49.5 | 1224 | 1334 |
| tt_m40_132 | 144.9° | -6.9 % | 1.30, 0 | +110 % | +189 %, 27 | 32.2 | 49.6 | 1224 | 1379 |
| tt_125_108 | 120.5° | -8.3 % | 1.45, 63 | +108 % | +130 %, 15 | 30.1 | 48.2 | 679 | 765 |
| tt_125_132 | 120.5° | -7.5 % | 1.45, 63 | +111 % | +131 %, 14 | 30.1 | 48.3 | 679 | 787 |
| ss_m40_108 | 147.8° | -2.7 % | 1.48, 63 | +78 % | +171 %, 23 | 29.3 | 43.7 | 1224 | 1311 |
| ss_m40_132 | 147.8° | -1.9 % | 1.48, 63 | +79 % | +173 %, 25 | 29.3 | 43.9 | 1224 | 1364 |
| ss_125_108 | 124.5° | -1.6 % | 1.66, 63 | +75 % | +120 %, 13 | 27.3 | 42.6 | 679 | 756 |
| ss_125_132 | 124.5° | -0.7 % | 1.66, 63 | +77 % | +122 %, 13 | 27.3 | 42.7 | 679 | 780 |
| ff_m40_108 | 140.7° | -23.0 % | 1.30, 0 | +112 % | +202 %, 31 | 35.8 | 56.8 | 1224 | 1357 |
| ff_m40_132 | 140.7° | -22.6 % | 1.30, 0 | +114 % | +204 %, 31 | 35.8 | 56.9 | 1224 | 1397 |
| ff_125_108 | 115.1° | -21.7 % | 1.35, 0 | +128 % | +137 %, 17 | 33.4 | 55.5 | 679 | 772 |
| ff_125_132 | 115.1° | -21.3 % | 1.35, 0 | +131 % | +139 %, 16 | 33.4 | 55.6 | 679 | 791 |
| tt_27_120 | 134.3° | -7.8 % | 1.32, 63 | +113 % | +147 %, 23 | 31.5 | 49.1 | 918 | 1047 |
| tt_27_120_load | 125.2° | -8.9 % | 1.37, 63 | +108 % | +123 %, 20 | 31.5 | 49.1 | 747 | 826 |
| low_q_wcs | 111.7° | +2.2 % | 1.82, 63 | +63 % | +113 %, 0 | 25.5 | 41.5 | 532 | 622 |
| low_q_wcs_load | 105.0° | +2.5 % | 1.88, 63 | +62 % | +106 %, 0 | 25.5 | 41.4 | 470 | 538 |
| low_q_bcs | 102.1° | -16.8 % | 1.41, 63 | +121 % | +124 %, 5 | 31.2 | 54.9 | 532 | 631 |
| low_q_bcs_load | 95.0° | -16.1 % | 1.49, 63 | +115 % | +117 %, 0 | 31.2 | 54.9 | 470 | 544 |

Every point misses the worst tail current by more than 10 % (+62 to +131 %), and the ff points and
both low_q_bcs cases miss the range (−16 to −23 %). The causes, in order of weight:

- The core's resonance lies 14 to 24 codes above the sizing's, at code 41 to 57 against 25 to 36.
  The core holds less fixed capacitance than the sized C_min leaves for it: at tt_27_120 the 17.6
  codes are 190 to 225 fF a side, taken at the sized LSB of 10.9 fF and at the 12.8 fF a code by
  which the tank's susceptance steps there. Code 0 is then far from resonance, its |Z| is 199 to
  209 Ω at every point, and it becomes the worst code, where the sizing's is code 63 except at
  tt, −40 °C and at ff, where its two end codes need nearly the same.
- η at code 0 is 0.63 to 0.73 against the plan's 0.85, lowest at 125 °C. It rises towards
  resonance, to 0.72 to 0.85 at the least current's code, so the plan's figure holds only near
  resonance.
- The core's largest |Z| is 9 to 19 % over the sizing's. The spiral model's series resistance at
  27 °C is 10.4 Ω, a Q of about 10.9, against the sizing's Q of 8, and the pair and the switches take
  back part of it. This alone would lower the current near resonance, so it does not explain a miss.
- The range is cut at the top: with the resonance near code 55 to 57 at cap_bcs, code 63 is only 16
  to 32° below zero. At ss the capacitance at wcs moves the resonance down towards the middle, and
  the range comes within 3 % of the sizing's.

## Findings on the schematic

The range meets the 90° of the phase_range row at every corner point, with 0.14° to spare at
ff_125_108, but not at the low-Q case at cap_bcs, which gives 84.9° and 79.7° with the detector's
load, against the 95° that the tank was sized for. Centring the resonance again, by about 200 fF
a side of fixed capacitance or the larger L of R-12 with the array sized again, is the first step.

The worst code needs 2.63 to 3.12 mA at the twelve corner points against the 2.0 mA target, and
3.20 mA at the low-Q case with the load. The highest is at ff, 125 °C, not at ss as the
architecture expected, because at cap_bcs code 0 is furthest from resonance. Against the least
current, 0.344 mA at ff_m40_132, ss_125_108 needs 8.5 times as much and ff_125_132 9.1 times, where
the architecture sized the tail for about 4:1.

The common-mode voltage at 4.8 GHz is 10.5 to 13.5 mV at code 0 and 3.7 to 8.6 mV at code 63,
against the 4 mV goal of DR-10 and the 2 mV of the architecture. Its least over the codes, near
resonance, is 3.2 to 4.8 mV at the corner points, so a centred tank alone does not bring it under
4 mV everywhere; the centre tap's decoupling and the spiral's coupling remain to be looked at, or
the detector must read a quantity without even harmonics.

At the worst code V(TAIL) sits at 219 mV (ss_m40_108) to 532 mV (ff_125_132), and at 1.08 V at
219 to 364 mV: the tail device must sink about 3 mA across little more than 0.2 V at ss, −40 °C.

The cost, ngspice's wall time over the simulated time, was 48 to 54 s a simulated µs (median 51)
with each run's start-up counted, over 2969 runs and 141.8 simulated µs, four at a time on an
8-core machine that other jobs shared. The 18 points took 33.5 minutes.
