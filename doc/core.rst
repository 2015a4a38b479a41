Class-C core
============

The core is the block's tank and its drive: the class-C pair with its dummies and tail
capacitor, the AC-coupled gates and their bias, the centre-tapped spiral with its decoupling,
and the switched array. It holds no amplitude control. Its tail current comes from the port
TAIL, which the benches feed from an ideal source until the amplitude control's tail device
exists, and its ten code lines come from the decoder. The schematic is
``design/phase_shifter/core.sch``; ``design/phase_shifter/netlist.py`` writes its netlist
``core.spice`` with xschem in batch (signoff's ``rebuilt`` check holds the committed copy to
xschem's output), and ``design/phase_shifter/core.py`` draws the cell to it.

Circuit
-------

INP drives the device whose drain is OUTN through its coupling capacitor, so V(OUTP, OUTN)
follows V(INP, INN) and the core does not invert.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - function
   * - XM1, XM2
     - sg13_lv_nmos
     - 80 µm, 16 fingers, L = 0.13 µm
     - class-C pair, drawn by ``pelac.primitives.pair`` in ABBA order inside a guard ring
   * - XD1 to XD4
     - sg13_lv_nmos
     - 5 µm, 1 finger
     - dummies at both ends of the row, gates on VSS
   * - XCT1, XCT2
     - cap_cmim
     - 35.4 µm square, 3.77 pF in all
     - tail capacitor, which narrows the pulses
   * - XCA, XCB
     - cap_cmim
     - 26 µm square, 1.02 pF
     - gate coupling from INP and INN
   * - XRA, XRB
     - rppd
     - 0.5 × 20 µm, 10.4 kΩ
     - gate bias from VG
   * - XRT, XRS
     - rppd
     - 0.5 × 100 µm and 0.5 × 300 µm
     - VG at 3/4 of VDD, 5.8 µA
   * - XL
     - inductor3
     - 4 turns, 8 µm wide, 2.1 µm apart, 295 µm across
     - the tank's spiral, centre tap on VDD
   * - XCD1, XCD2
     - cap_cmim
     - 40 µm square, 4.8 pF in all
     - decoupling of the centre tap beside the spiral
   * - XCF
     - cap_cmim
     - 3 µm square, 14 fF
     - fixed capacitance across the tank, which centres the range
   * - XSW
     - switched_array
     - chapter Switched array and decoder
     - the tank's tuning

The gate bias sits at 3/4 of VDD so that the tail node keeps its headroom: with 0.9 V on the
gates the tail sits at 0.40 to 0.42 V at tt, 27 °C with 1.5 mA in the extracted core (probe of
this issue). The fixed capacitor was sized on the extraction: with none, the extracted core
at tt put code 31 at +12°, the resonance above it; with 3 µm it sits near the middle
of the codes, and the detector's coupling capacitors, which are not drawn yet, will move it
down by a few LSB.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - INP, INN
     - Metal5
     - input, 0.8 Vpp differential from a low-impedance source; the coupling capacitors'
       bottom plates, at the right and left edges
   * - OUTP, OUTN
     - TopMetal2
     - tank nodes, at the array's tank ends
   * - TAIL
     - Metal2
     - the pair's common source, at the right edge
   * - D0 to D2, U0 to U6
     - Metal1
     - code lines, at the array's far end
   * - VDD
     - TopMetal2
     - centre tap, decoupling, gate bias and the array's tracking bias
   * - VSS
     - Metal5
     - ground and substrate

Layout
------

The spiral sits on the origin with its leads at its lower edge. The switched array lies below
it, turned by 270°, so that its two TopMetal2 tank ends face the leads from either side and
the tank is symmetric about the vertical axis. Between them a band holds the pair in its guard
ring under the centre tap, the fixed capacitor, the gate resistors, and a row of capacitors on
each side: the tail capacitor, the decoupling capacitor and the input coupling capacitor,
outwards. TopMetal1 straps run from the leads down to TopMetal2 jogs onto the array's ends,
and the pair's drains reach them on Metal2 through via stacks, DB down and to the left and
DA up and to the right, so that the two sides' routes are the same turned by 180°. A
TopMetal2 bar under the spiral carries VDD from the centre tap over the straps to both
decoupling capacitors and to a trunk down the left edge, which feeds the divider and the
array's tracking bias. A Metal5 bar under the capacitor rows carries VSS from the plates to
the pair's ring and the array. The divider's two rppd lie beside the array on the left. The
cell is 355 × 911 µm (323 470 µm², signoff's ``core.area_um2``), and the room beside the
array on the right is left for the amplitude control.

The gate nets GA and GB and the bias net VG carry text labels on Metal1 with no pin, so that
benches can probe them on the extraction (``v(x1.ga)``); the kit's LVS lists them as extra
pins of the layout and passes.

The kit's LVS deck names the spiral's lead nets LA, LB and LC after its IND labels, and its
strict port check then refuses the core's ports OUTP, OUTN and VDD on the same nets. The
spiral is therefore written as a cell of its own in the GDS, where those names stay, and
everything else is flattened.

Extraction
----------

The core holds the spiral, so signoff takes its klayout-pex extraction
(``build/pex/core.spice``, chapter Spiral model, Extraction) and runs the kit's KLayout LVS
on it. kpex writes 105 MOS fingers, 37 rppd, 216 cap_cmim units and 550 wiring capacitors;
``pelac.pex`` writes equal fingers and units as one instance with ``m``, which leaves 16 MOS
and 36 cap_cmim instances. The cost study below runs both forms and finds no figure moved.

Phase bench
-----------

``benches/phase.sp`` holds the core with the PA driver on its outputs, sets codes 0 and 63 at
DC, and sets the tail current for each code so that the output's fundamental is 0.8 Vpp: three
runs of 40 ns scale the current by 0.8 V over the amplitude read, and a final run writes a
0.2 µs window after 0.1 µs of lead-in at a maximum step of T/40. The ideal source stands in for
the amplitude loop. ``benches/phase_post.py`` takes the fundamentals of V(OUTP, OUTN) and
V(INP, INN) by a DFT over whole periods, each code's phase relative to code 0 wrapped into
(−180°, 180°], the range as the largest minus the smallest offset, and the centre as the mean
of the absolute phases of codes 0 and 63 along the shorter arc between them. A code whose
amplitude moves by more than 1 % between the halves of its window or lies more than 2 % off
0.8 Vpp (the current stopped at a bound), or a missing or garbled waveform, makes it exit
non-zero. Its tests hold a range that straddles ±180°, unequal phases
in both orders and each kind of bad file.

The signoff run of ``signoff/phase_shifter.toml`` of this issue gave, on the extraction
with a 0.8 Vpp differential sine at INP and INN from ideal sources:

.. list-table::
   :header-rows: 1

   * - corner point
     - range
     - centre
     - code 0
     - code 63
     - tail current, code 0 / 63
   * - tt, −40 °C, 1.08 V
     - 137.0°
     - −0.5°
     - +68.0°
     - −69.0°
     - 1.68 / 1.08 mA
   * - tt, −40 °C, 1.32 V
     - 138.0°
     - −0.8°
     - +68.2°
     - −69.8°
     - 1.70 / 1.07 mA
   * - tt, 125 °C, 1.08 V
     - 113.1°
     - +0.8°
     - +57.3°
     - −55.8°
     - 1.88 / 1.43 mA
   * - tt, 125 °C, 1.32 V
     - 114.3°
     - +0.4°
     - +57.5°
     - −56.7°
     - 1.90 / 1.41 mA
   * - ss, −40 °C, 1.08 V
     - 140.7°
     - −2.3°
     - +68.1°
     - −72.6°
     - 1.59 / 1.47 mA
   * - ss, −40 °C, 1.32 V
     - 141.7°
     - −2.6°
     - +68.2°
     - −73.5°
     - 1.60 / 1.46 mA
   * - ss, 125 °C, 1.08 V
     - 119.0°
     - −2.4°
     - +57.0°
     - −61.9°
     - 1.76 / 1.84 mA
   * - ss, 125 °C, 1.32 V
     - 120.2°
     - −2.8°
     - +57.3°
     - −62.9°
     - 1.78 / 1.83 mA
   * - ff, −40 °C, 1.08 V
     - 130.4°
     - +3.1°
     - +68.3°
     - −62.1°
     - 1.76 / 0.71 mA
   * - ff, −40 °C, 1.32 V
     - 131.4°
     - +2.8°
     - +68.4°
     - −62.9°
     - 1.78 / 0.70 mA
   * - ff, 125 °C, 1.08 V
     - 103.7°
     - +6.0°
     - +57.8°
     - −45.9°
     - 1.99 / 1.05 mA
   * - ff, 125 °C, 1.32 V
     - 104.7°
     - +5.7°
     - +58.1°
     - −46.7°
     - 2.01 / 1.03 mA

A weaker drive narrows the range, and 0.4 Vpp misses the specification's 90° at ff,
125 °C, 1.08 V.

Rows ``phase_range`` (at least 90°) and ``phase_centre`` (within ±45°) are met at every
corner point. The worst range, 103.7°, is at ff, 125 °C, where the MIM corner moves the
resonance towards code 63 and the spiral's resistance is highest. The fault ``msb_halved``,
which halves lines U3 to U6 in the array's schematic and layout generator and remakes the
netlist, the GDS and the extraction, takes it to 56.2° at ff, 125 °C, 1.32 V (6 of the 12
points under 90°), and signoff's faults check counts it caught.

Open-loop study
---------------

``studies/core_open_loop`` (its README gives the method and every run) sets each of the 64
codes to 0.8 Vpp with the tail current that the code needs, at every corner point, at the
low-Q case of the tank's sizing (tt MOS, 125 °C, the spiral's resistance 30 % over its model,
at cap_wcs and cap_bcs) and at tt, 27 °C, 1.2 V. \|Z\| is the output's fundamental over that of
the pair's differential channel current, and η that current's fundamental over the tail
current, so that I_T = 0.4 V / (η·\|Z\|). The points marked "with R_b" add a 4 kΩ resistor
across the outputs, the detector's drain-bias load that the sizing holds (R-7). The run of
this issue on the extraction gave:

.. list-table::
   :header-rows: 1

   * - point
     - range
     - worst I_T, code
     - least I_T, code
     - η at worst
     - CM at 4.8 GHz, code 0 / 63
     - V(TAIL) at worst
   * - tt, −40 °C, 1.08 V
     - 137.0°
     - 1.68 mA, 0
     - 0.341 mA, 33
     - 0.74
     - 9.9 / 8.0 mV
     - 294 mV
   * - tt, −40 °C, 1.32 V
     - 138.0°
     - 1.70 mA, 0
     - 0.329 mA, 34
     - 0.74
     - 9.8 / 7.9 mV
     - 461 mV
   * - tt, 125 °C, 1.08 V
     - 113.1°
     - 1.88 mA, 0
     - 0.695 mA, 31
     - 0.67
     - 8.2 / 7.6 mV
     - 359 mV
   * - tt, 125 °C, 1.32 V
     - 114.3°
     - 1.89 mA, 0
     - 0.673 mA, 31
     - 0.67
     - 8.1 / 7.5 mV
     - 528 mV
   * - ss, −40 °C, 1.08 V
     - 140.7°
     - 1.59 mA, 0
     - 0.339 mA, 27
     - 0.76
     - 10.2 / 10.4 mV
     - 256 mV
   * - ss, −40 °C, 1.32 V
     - 141.7°
     - 1.60 mA, 0
     - 0.325 mA, 29
     - 0.76
     - 10.1 / 10.2 mV
     - 423 mV
   * - ss, 125 °C, 1.08 V
     - 118.9°
     - 1.85 mA, 63
     - 0.681 mA, 27
     - 0.68
     - 8.4 / 9.2 mV
     - 312 mV
   * - ss, 125 °C, 1.32 V
     - 120.2°
     - 1.83 mA, 63
     - 0.660 mA, 27
     - 0.68
     - 8.3 / 9.0 mV
     - 482 mV
   * - ff, −40 °C, 1.08 V
     - 130.4°
     - 1.76 mA, 0
     - 0.340 mA, 41
     - 0.74
     - 9.9 / 5.9 mV
     - 337 mV
   * - ff, −40 °C, 1.32 V
     - 131.4°
     - 1.78 mA, 0
     - 0.330 mA, 41
     - 0.73
     - 9.7 / 5.8 mV
     - 504 mV
   * - ff, 125 °C, 1.08 V
     - 103.8°
     - 1.99 mA, 0
     - 0.700 mA, 39
     - 0.66
     - 8.2 / 6.0 mV
     - 401 mV
   * - ff, 125 °C, 1.32 V
     - 104.8°
     - 2.01 mA, 0
     - 0.681 mA, 39
     - 0.65
     - 8.1 / 6.0 mV
     - 570 mV
   * - tt, 27 °C, 1.2 V
     - 127.4°
     - 1.74 mA, 0
     - 0.463 mA, 33
     - 0.72
     - 9.3 / 8.0 mV
     - 406 mV
   * - tt, 27 °C, 1.2 V, with R_b
     - 117.9°
     - 1.80 mA, 0
     - 0.607 mA, 33
     - 0.72
     - 9.3 / 8.2 mV
     - 402 mV
   * - low-Q, cap_wcs
     - 108.9°
     - 2.06 mA, 63
     - 0.875 mA, 25
     - 0.66
     - 8.5 / 9.7 mV
     - 436 mV
   * - low-Q, cap_wcs, with R_b
     - 102.0°
     - 2.17 mA, 63
     - 1.04 mA, 26
     - 0.65
     - 8.6 / 9.8 mV
     - 430 mV
   * - low-Q, cap_bcs
     - 94.6°
     - 2.05 mA, 0
     - 0.881 mA, 39
     - 0.65
     - 8.4 / 6.8 mV
     - 433 mV
   * - low-Q, cap_bcs, with R_b
     - 87.1°
     - 2.15 mA, 0
     - 1.05 mA, 35
     - 0.64
     - 8.4 / 7.1 mV
     - 428 mV

The worst code needs at most 2.01 mA at the corner points (ff, 125 °C, 1.32 V, code 0), the
plan's target, and the least is 0.325 mA, 6.2 times less. The amplitude control's 0.4 mA then
leaves about 0.1 mA of the supply current row. The range holds 90° with 13.8° to spare at the
corner points, but at the low-Q case at cap_bcs it gives 94.6°, under the 95° the tank was
sized for, and 87.1° once the detector's 4 kΩ is across the tank. The common-mode voltage at
4.8 GHz is 8.0 to 10.4 mV at codes 0 and 63 (3.2 mV at the least, near resonance) with an
ideal supply at the centre tap, over the 4 mV goal of DR-10, so the detector must not read one
node's trough alone. At ss, −40 °C, 1.08 V the tail node sits at 256 mV while the pair draws
1.59 mA, the headroom the tail device will have.

Against ``pelac.sizing`` the range is within 10 % at every point, −2.5 to −9.8 %. The worst
tail current misses by +7.1 to +48.8 %, most at ff and cap_bcs, where code 0 lies furthest
from resonance: η at the worst code is 0.64 to 0.76 against the 0.85 that
``sizing.tail_current`` takes, and the sizing's tank model and the extraction part most at the
end codes. These misses are listed in ``signoff/pending``.

Cost
----

The merged extraction costs 51.1 CPU s a simulated µs at T/40 with the PA driver on it (the
design review's Cost of the core gives the cuts tried), and the open-loop study's runs, with
their start-up, 61 to 65 s.
