# Second review studies

Three claims from the second review of the architecture are checked here with ngspice 45 and the
kit's sg13_lv_nmos at tt, 27 °C and 1.2 V. The decks are studies with ideal sources and elements,
not signed-off blocks. Each is a plain deck that prints its figures as "name = number".

## Running

`make` in this folder copies the kit's `.spiceinit` into build/review2, runs each deck there
with PDK=ihp-sg13g2 and prints its figures. msb_step.sp is written by make_msb.py. The runs
take under a second, 16 s and 11 s.

## Results

| case | deck | holds | key figures |
|---|---|---|---|
| 1, raising V_REF lowers the swing | vref_polarity.sp | yes | a_plan_600, _700, _800 = 0.282, 0.200, 0.118 V |
| 2, equal RC ramps overlap at the step from 31 to 32 | msb_step.sp | yes, partly | plan_peak = 40.5 LSB, plan_above_ns = 74 |
| 3, the stated inversion contradicts the wiring | output_polarity.sp | yes | resonance_phase_deg = −3.8 |

### Case 1, detector level and V_REF

The loop is behavioural. V_FB = V0 − s·A with s = 0.55, an OTA of gain 10^5 whose output is the
single-ended peak A, and a set point of r·V_REF with r = 0.45. The OTA-input noise is a resistor
whose thermal noise is 24 nV/√Hz. That figure is the quadrature sum of 8, 20 and 10 nV/√Hz
(23.7). The noise referred to V_REF is the `.noise` input-referred figure at 100 kHz.

| variant | A at 0.6 V | A at 0.7 V | A at 0.8 V | gain V_REF to OTA input | noise at V_REF (nV/√Hz) |
|---|---|---|---|---|---|
| plan, V0 = 0.425 V fixed | 0.282 | 0.200 | 0.118 | r = 0.45 | 53.3 |
| V0 = k·V_REF, k = 0.607 | 0.171 | 0.200 | 0.229 | k − r = 0.157 | 152.7 |
| set point 0.630 V − r·V_REF | 0.118 | 0.200 | 0.282 | r = 0.45 | 53.3 |

With the plan's wiring the swing falls as V_REF rises. Deriving the detector's level from V_REF
makes the swing proportional to V_REF, but the gain of 0.157 multiplies the OTA-input noise by 6.4,
so 24 nV/√Hz becomes 153 nV/√Hz against the specification's 60. Only 9.4 nV/√Hz at the OTA input
would fit (vn_fit_cure_nv). The plan's 27 nV/√Hz fits only with a gain of r (vn_fit_plan_nv). An
arithmetic sum of the three shares (38 nV/√Hz) would read 84 and 242 nV/√Hz.

No rewiring of the set point avoids this. The noise at V_REF is v_n / (s · dA/dV_REF). A swing
proportional to V_REF has dA/dV_REF = 0.2 / 0.7, so the gain is s · A / V_REF = 0.157 whatever
the divider does. The third row holds the gain at r only because its swing has a slope of
r/s = 0.82 per volt and is not proportional. That row needs a fixed level of V0 + 0.205 V that
tracks the replica, and the block has no reference besides V_REF. The remedies are a larger
detector slope (about 1.4 V/V for 24 nV/√Hz), gain ahead of the OTA's noise, or an OTA-input total
near 9 nV/√Hz.

### Case 2, the step from 31 to 32

The array has six binary capacitors of 20 fF times the bit weight, each in series with an
sg13_lv_nmos switch to the node SW, W = 2 µm per LSB, L = 0.13 µm, 2 µm fingers. A 1 GΩ resistor
holds each bottom plate at SW. The run is quasi-static. At every 2 ns the six gates are set to the
values that an unloaded RC of τ = 0.2 µs gives, 1.2·e^(−t/τ) for bits 0 to 4 and
1.2·(1 − e^(−t/τ)) for bit 5, and a one-point `.ac` at 2.4 GHz reads the array's admittance. The
effective capacitance is Im(Y)/ω, scaled so that code 0 reads 0 and code 63 reads 63. One LSB
then reads 18.56 fF, code 0 reads 77.3 fF, and codes 31 and 32 read 30.95 and 32.05.

| case | SW bias (mV) | peak (LSB) | least (LSB) | above 32.5 (ns) | below 30.5 (ns) | peak G (mS) | least Q |
|---|---|---|---|---|---|---|---|
| plan | 0 | 40.5 at 140 ns | 29.7 | 74 | 48 | 8.44 | 1.48 |
| half turn-on at VDD/2 (midbias) | 29 | 32.05 | 28.0 | 0 | 162 | 8.75 | 1.14 |
| rising τ 0.234 µs (slowrise) | 0 | 32.05 | 28.3 | 0 | 174 | 8.75 | 1.14 |
| least excursion over 0 to 36 mV (minimax) | 20 | 34.5 | 28.75 | 34 | 126 | | |
| threshold at VDD/2 (threshold) | 134 | 32.05 | 2.8 | 0 | 278 | 4.55 | 0.60 |
| midbias on the step from 7 to 8 (step7to8) | 29 | 8.00 | 6.30 | 0 | 32 below 6.5 | 2.07 | 1.56 |

With equal ramps the six switches do not all close at tt, because half of a bit's capacitance is
reached only at a gate of 0.567 V, well above threshold. The array still rises to 40.5 LSB at the
crossing of the ramps (τ·ln 2 = 139 ns) and stays above 32.5 LSB for 74 ns, so the capacitance
does not move monotonically. Moving the half turn-on to 0.6 V needs only 29 mV on SW and removes
the peak, but the array then falls to 28.0 LSB, 3 LSB under code 31, for 162 ns. A bit's
capacitance against its gate is not symmetric about its half point, and equal exponential ramps
keep the two gates symmetric about 0.6 V, so no bias or ratio of time constants makes the sum
monotonic. The sweep of the bias only trades the peak for the dip. Putting the threshold itself
at 0.6 V leaves every switch open near the crossing and drops the array to 2.8 LSB.

Every switch that ramps passes through R = 1/(ωC), where its conductance is ωC/2. At the step from
31 to 32 the array's conductance rises from about 0.9 mS to 8.4 to 8.7 mS in every case whose
ramps overlap, against about 2.2 mS for a tank side of 1.17 pF at a Q of 8. The tank's loss would
roughly triple for about 100 ns. No tank was simulated here to show its effect on the swing.
Making the three MSBs unary 8-LSB units turns the step from 31 to 32 into a swap of 7 LSB against
8, which the deck measures on the binary array's step from 7 to 8 (step7to8). Its dip is 0.64 LSB
and its peak conductance 2.07 mS, which makes it the better cure found here. The unary array itself
was not simulated.

### Case 3, output polarity

A pair of sg13_lv_nmos, W = 80 µm in eight fingers, L = 0.13 µm, has its sources on an ideal
1.5 mA tail with 5 pF. Its gates are biased at 0.55 V through 10 kΩ and driven through 5 pF from
INP and INN, 0.4 V peak a side at 2.4 GHz. INP drives the device whose drain is OUTN. The tank has
3.75 nH from VDD to each output, 452 Ω a side (Q = 8 at 7.5 nH differential) and C a side to
ground. Phase is the angle of the fundamental of V(OUTP,OUTN) against V(INP,INN), each by a DFT
over the 24 periods from 20 to 30 ns. The reported runs compare 10 to 20 ns with 20 to 30 ns, and
the phase moves by under 0.002°.

| C a side | phase (deg) | output (V peak, differential) |
|---|---|---|
| 1.126 pF, 0.96 of the ideal tank's, greatest swing | −3.8 | 1.19 |
| 0.95 of the ideal tank's | +0.3 | 1.18 |
| resonant C × 0.8 | +50.1 | 0.65 |
| resonant C × 1.25 | −65.6 | 0.56 |
| resonant C, 0.2 V peak a side | −1.7 | 1.02 |

The block does not invert. Near resonance the output is in phase with the input, so every code
carries an offset near 0°, not 180°. A larger INP raises the current of the device on OUTN, which
pulls OUTN down and raises V(OUTP,OUTN). The phase reading relative to code 0 is unaffected, but
the statement of the offset is wrong.
