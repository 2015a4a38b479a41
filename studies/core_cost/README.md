# Cost of a simulated µs of the extracted core

The cell core holds the class-C pair with its dummies, the switched array with its tracking bias and
the spiral. Signoff simulates it from the project's own klayout-pex extraction, so the cost of a
simulated µs of that extraction sets the budget of a CI run (Pelac architecture, sections Cost of a
simulated µs and Budget of a CI run; Design review of the plan, R-4, R-10, R-16 and R-19). This study
measures that cost for the extraction as kpex gives it and for each cut that could lower it, and
whether the cut moves the amplitude, the phase or the supply current. It was run with ngspice 45 and
the kit's models, at tt, 27 °C and 1.2 V only.

## Netlists

All five come from the one kpex netlist that `make pex` wrote (build/kpex/core/core__core, its SPICE
netlist of digest 300058a9d86b2340), converted by `study.py netlists` with `pelac.pex.convert` and
the spiral's winding from the same run.

| netlist | what it is |
|---|---|
| fingers | every finger and capacitor unit as kpex wrote it (`fingers=True`), the unchanged extraction |
| merged | equal fingers and units on the same nets as one instance with m; checked to be build/pex/core.spice line for line |
| lumped_0.05, lumped_0.2, lumped_1 | merged, with every capacitor between two nets other than VSS and 0 and under 0.05, 0.2 or 1 fF replaced by the same capacitance from each of its nets to VSS; each net's shares form one capacitor |

The lumping is `lump` in study.py, and test_lump.py checks a coupling just under and just over the
threshold and that a capacitor to VSS or 0 is kept as it is. Merging also leaves out the 72 dummy
capacitor units whose plates are both on VSS.

| netlist | MOS | rppd | cap_cmim | C elements | of them between two nets off ground |
|---|---|---|---|---|---|
| fingers | 105 | 37 | 216 | 550 | 443 |
| merged | 16 | 37 | 36 | 550 | 443 |
| lumped_0.05 | 16 | 37 | 36 | 454 | 312 |
| lumped_0.2 | 16 | 37 | 36 | 402 | 249 |
| lumped_1 | 16 | 37 | 36 | 315 | 157 |

The bench adds the PA driver (2 MOS, 4 rppd, 2 cap_cmim), which every run holds.

## Bench and method

The deck includes the kit's cornerMOSlv mos_tt, cornerRES res_typ and cornerCAP cap_typ, the
spiral's L and R (inductor3_lr.spice, the extraction bringing its capacitance) and pa_driver.spice,
which loads OUTP and OUTN with VDDPA an ideal 1.2 V and VBPA an ideal 0.55 V. VDD is 1.2 V, an ideal
1.6 mA source draws the tail current from TAIL to ground, and INP and INN carry 0.2 V peak at
2.4 GHz in opposite phase. A code c sets D0 to D2 to its three low bits and U_k to VDD where k is
less than c >> 3. Each run is a transient of 0.2 µs with both the print step and the maximum step
T/N (T = 1/2.4 GHz), trapezoidal integration and ngspice's default tolerances as in the phase
bench, one thread, the kit's .spiceinit copied into the run's folder, and only the five vectors
that are read saved.

Amplitude and phase come from a DFT over each whole period from 0.1 to 0.2 µs (240 periods, with
pelac.waveform): the amplitude is the mean of V(OUTP,OUTN) peak to peak, the phase that of
V(OUTP,OUTN) against V(INP,INN), and I(VDD) the mean over the same window. The two halves of the
window agree within 0.002 % and 0.001°, so every run is settled.

ngspice's own rusage times are wall time in this build: in a one-off check outside the study, two
runs pinned to one core read 2.02 s of transient analysis time for 1.17 s of user time each. The cost is therefore taken from the user
seconds of the ngspice processes, which the study reads with wait4. Each run folder runs the same
deck twice, first with an operating point alone and then with the transient; the difference of the
two processes' user seconds is the transient without start-up, model loading and operating point,
and that difference over 0.2 µs is the cost a simulated µs. The operating-point run costs 0.13 to
0.38 s. Each case ran three times, and the table gives the median and the spread (largest less
smallest). The waveforms of the three repeats are identical, which the study checks. The machine
was shared with a signoff run and other work at a load average of 4.0 to 11.7 on its 8 cores, which
raises user time through shared caches; the unchanged extraction ran at the lowest load (4.0 to
5.3).

## Results

All figures below come from the runs of 2026-12-23 (the machine's date) made by `make -j3 runs` and
`make table` in this folder, each row from `study.py run NETLIST_TN_codeC_R` for R = 1 to 3 on
build/core_cost/netlists/NETLIST.spice; `make table` prints them again from the runs' result.json.

| netlist | max step | code | CPU s a simulated µs | spread of repeats | op run (CPU s) | time points | V(OUTP,OUTN) (Vpp) | phase (deg) | I(VDD) (mA) |
|---|---|---|---|---|---|---|---|---|---|
| fingers | T/40 | 0 | 159.3 | 4.5 | 0.36 | 19208 | 0.7432 | 63.72 | 1.6436 |
| fingers | T/40 | 31 | 187.0 | 13.9 | 0.33 | 19208 | 2.0747 | 4.54 | 1.6437 |
| fingers | T/40 | 63 | 164.7 | 9.5 | 0.38 | 19208 | 1.0349 | -60.02 | 1.6436 |
| merged | T/20 | 0 | 25.7 | 1.2 | 0.16 | 9608 | 0.7595 | 63.18 | 1.6436 |
| merged | T/20 | 31 | 30.8 | 0.6 | 0.15 | 9608 | 2.0985 | 0.25 | 1.6432 |
| merged | T/20 | 63 | 26.0 | 0.6 | 0.15 | 9608 | 0.9855 | -61.88 | 1.6437 |
| merged | T/40 | 0 | 47.7 | 1.8 | 0.15 | 19208 | 0.7432 | 63.72 | 1.6436 |
| merged | T/40 | 31 | 56.9 | 1.5 | 0.15 | 19208 | 2.0747 | 4.54 | 1.6437 |
| merged | T/40 | 63 | 48.8 | 1.5 | 0.15 | 19208 | 1.0349 | -60.02 | 1.6436 |
| merged | T/80 | 0 | 95.3 | 1.0 | 0.15 | 38408 | 0.7393 | 63.85 | 1.6436 |
| merged | T/80 | 31 | 100.4 | 2.7 | 0.15 | 38408 | 2.0666 | 5.58 | 1.6437 |
| merged | T/80 | 63 | 101.2 | 2.0 | 0.15 | 38408 | 1.0477 | -59.54 | 1.6436 |
| merged | T/160 | 0 | 198.6 | 2.2 | 0.17 | 76808 | 0.7383 | 63.88 | 1.6436 |
| merged | T/160 | 31 | 210.4 | 2.9 | 0.19 | 76808 | 2.0644 | 5.84 | 1.6437 |
| merged | T/160 | 63 | 217.7 | 5.4 | 0.16 | 76808 | 1.0509 | -59.42 | 1.6436 |
| lumped_0.05 | T/40 | 0 | 47.3 | 3.3 | 0.13 | 19208 | 0.7432 | 63.72 | 1.6436 |
| lumped_0.05 | T/40 | 31 | 55.0 | 1.2 | 0.21 | 19208 | 2.0747 | 4.54 | 1.6437 |
| lumped_0.05 | T/40 | 63 | 47.4 | 1.8 | 0.17 | 19208 | 1.0349 | -60.02 | 1.6436 |
| lumped_0.2 | T/40 | 0 | 45.1 | 1.9 | 0.13 | 19208 | 0.7432 | 63.72 | 1.6436 |
| lumped_0.2 | T/40 | 31 | 52.1 | 3.7 | 0.16 | 19208 | 2.0747 | 4.54 | 1.6437 |
| lumped_0.2 | T/40 | 63 | 48.2 | 5.7 | 0.14 | 19208 | 1.0349 | -60.02 | 1.6436 |
| lumped_1 | T/40 | 0 | 43.5 | 1.3 | 0.18 | 19208 | 0.7457 | 63.54 | 1.6436 |
| lumped_1 | T/40 | 31 | 48.1 | 2.0 | 0.22 | 19208 | 2.0729 | 4.52 | 1.6437 |
| lumped_1 | T/40 | 63 | 41.4 | 0.4 | 0.16 | 19208 | 1.0348 | -60.06 | 1.6436 |

Each cut against the form it cuts, and each step against T/160; the span is the phase of code 63
less that of code 0, which the phase rows read.

| cut | against | amplitude at codes 0, 31, 63 (%) | phase (deg) | I(VDD), largest (%) | span of codes 0 to 63 (deg) | CPU s a µs, mean of the codes | against | beyond 0.5 % or 0.5° |
|---|---|---|---|---|---|---|---|---|
| merged T/40 | fingers T/40 | +0.000, -0.000, -0.000 | -0.000, -0.000, +0.000 | +0.000 | +0.000 | 51.1 | 170.3 | no |
| lumped_0.05 T/40 | merged T/40 | -0.001, -0.000, -0.000 | +0.000, +0.000, -0.000 | +0.000 | -0.000 | 49.9 | 51.1 | no |
| lumped_0.2 T/40 | merged T/40 | -0.001, -0.000, -0.000 | +0.000, +0.000, -0.000 | -0.000 | -0.000 | 48.5 | 51.1 | no |
| lumped_1 T/40 | merged T/40 | +0.333, -0.087, -0.006 | -0.179, -0.012, -0.039 | +0.000 | +0.140 | 44.4 | 51.1 | no |
| merged T/20 | merged T/160 | +2.874, +1.652, -6.222 | -0.693, -5.594, -2.456 | -0.032 | -1.764 | 27.5 | 208.9 | yes |
| merged T/40 | merged T/160 | +0.663, +0.499, -1.526 | -0.160, -1.306, -0.605 | -0.000 | -0.445 | 51.1 | 208.9 | yes |
| merged T/80 | merged T/160 | +0.134, +0.107, -0.305 | -0.032, -0.260, -0.122 | -0.000 | -0.090 | 98.9 | 208.9 | no |

## What each cut saves

Merging fingers and units cuts the cost by a factor of 3.3 and moves nothing: the merged and the
unchanged extraction take the same Newton iterations and agree in every figure to the fourth digit.
It is already in `make pex` and stays.

Lumping small couplings saves little, because the MOS and rppd instances set the cost and the
capacitors only the size of the matrix. At 0.05 and 0.2 fF it moves nothing (at most 0.001 %) and
saves 2 and 5 %, no more than the spread of the repeats. At 1 fF it saves 13 % but moves the
amplitude at code 0 by 0.33 % and its phase by 0.18°. That stays inside the bar at this one point,
but it is two thirds of the allowance for amplitude, at tt only. 0.2 fF is the largest threshold
tried that moves nothing.

T/20 halves the cost but moves the amplitude by up to 6.2 % and the phase by up to 5.6°, so it is
not adopted. T/40, the budget's step, also moves figures beyond the bar against T/160: the
amplitude by −1.5 % at code 63 and +0.7 % at code 0, and the phase by −1.3° at code 31, the resonant
code, and −0.6° at code 63. Against T/80 it differs by up to 1.2 % and 1.0°, so this run does not
confirm T/40 against T/80 on the extracted core, as the Budget of a CI run section asks. Only the
span from code 0 to 63 stays inside the bar, at −0.45°. T/80 stays within 0.31 % and 0.26° at about
twice the cost. The choice of step is the plan's to make; this study adopts neither.

## Cost of the core as it will be signed off

The merged extraction at T/40 costs 51.1 CPU s a simulated µs (47.7 to 56.9 over the three codes),
and 48.5 (45.1 to 52.1) with couplings under 0.2 fF lumped. That holds the pair with its dummies,
the switched array with its tracking bias, the spiral and the PA driver, but not the detector,
replica, OTA, bias and divider, which the architecture counts at 26 s a simulated µs. It is more
than the 38 to 45 s that the architecture gives these parts, and more than the 30 s at T/40 that
R-16 sets for the whole block before a CI run fits in 60 minutes on 2 cores. At T/80 the merged core
costs 98.9 s a simulated µs.

## Limits of the study

The tail current is a fixed 1.6 mA, so the swing is 0.74 to 2.07 Vpp across the codes and not the
0.8 Vpp that the amplitude loop holds; the step errors at 0.8 Vpp were not measured. Only tt, 27 °C
and 1.2 V were run. The signoff phase bench saves every vector where these runs save five, which
was not costed.
