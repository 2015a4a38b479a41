Spiral model
============

The tank's inductor is the symmetric, centre-tapped octagonal spiral that
``pelac.primitives.spiral`` draws (chapter Primitives), 4 turns of TopMetal2 8 µm wide at
2.1 µm spacing and 295 µm across, for the 7.5 nH differential that ``pelac.sizing`` takes.
``pelac.spiral_model`` turns its drawn geometry into a lumped SPICE subcircuit: each half
is an inductor in series with a resistor, the two inductors are coupled, and the full view
adds the capacitance of the metal at the terminals. No field solver exists on this
machine, so the model holds only what closed forms, quadrature and klayout-pex give.

Topology
--------

.. code-block:: none

   .subckt inductor3 LA LC LB SUB w=0 s=0 d=0 nr_r=0
   L1 LA a       R1 a mid      half A, tc1
   R2 mid b      L2 b LB       half B, tc1
   L3 mid c      R3 c LC       centre tap lead, tc1
   K12 L1 L2, K13 L1 L3, K23 L2 L3
   C1 LA SUB, C2 LB SUB, C3 LC SUB, C4 LA LB      full view only

The pins and parameters are those of the device that the kit's KLayout LVS writes, which
sorts the terminals from left to right. The parameters are accepted and ignored, so the
file describes one drawn spiral. The tap lead carries no differential current.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - LA, LB
     - outer terminals, the tank nodes
   * - LC
     - centre tap (VDD, decoupled on chip)
   * - SUB
     - substrate, tied to VSS by the guard ring

Inductance
----------

The differential inductance is the current-sheet expression of Simple Accurate Expressions
for Planar Spiral Inductances (Mohan, Hershenson, Boyd and Lee, IEEE JSSC, 1999), with the
octagon's c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19:

   L = µ0 n² d_avg c1 / 2 · (ln(c2 / ρ) + c3 ρ + c4 ρ²)

where d_in = d_out − 2nw − 2(n − 1)s, d_avg = (d_out + d_in) / 2 and
ρ = (d_out − d_in) / (d_out + d_in).

The split between the halves and their coupling come from partial inductances of the drawn
centre lines (``centre_lines``), leads included. Each segment is a bar of its width and its
metal's thickness with uniform current. The self term is the exact sixfold integral, in
closed form along the bar and by Gauss-Legendre quadrature across it, through Maxwell's
geometric mean distance of a rectangle (Grover, Inductance Calculations). Parallel pairs use
Grover's closed form for parallel filaments, averaged over both sections where they lie
within six widths. Inclined pairs at 45° and 135° use the Neumann integral of their centre
lines, in closed form along one and by adaptive quadrature along the other. Perpendicular
pairs have none. Summed with the halves oriented along the differential path (LA to LC to
LB), they give L_A, L_B, M and L_A + L_B + 2M. The matrix is then scaled to the
current-sheet L, so k = M / √(L_A L_B) is the partial inductances' own.

The current-sheet expression takes the metal as thin. With 3 µm of TopMetal2 the partial
sum lies under it, by 4.9 % at the design point and by less than 2.5 % with the thickness
set to 10 nm (test ``test_thin_metal_partial_inductances_near_the_current_sheet``). For two
turns it lies 5.9 % under, past the 5 % that the sum must hold, which is the listed miss
``pelac:miss:spiral_partial_small``.

Resistance
----------

Each segment's resistance is its squares times its metal's sheet resistance from the kit's
ITF file (sg13g2_typ.itf), times a skin factor. At 2.4 GHz the current of a spiral over
substrate crowds to the face towards the substrate and the neighbouring turns, so one face
carries it, as in the spiral model of Physical Modeling of Spiral Inductors on Silicon (Yue
and Wong, IEEE Transactions on Electron Devices, 2000): the factor is t / (δ(1 − e^(−t/δ)))
with δ = √(ρ / (π f µ0)). Current on both faces would give a factor near 1 and twice the Q.
Every TopVia2 array adds its cuts in parallel, and every resistor carries tc1 = 3800 ppm/K
about 27 °C (SG13G2 Process Specification, section 2.13). R is fixed at its 2.4 GHz value.

.. list-table::
   :header-rows: 1

   * - layer
     - thickness
     - sheet resistance at 27 °C
     - resistivity
     - skin depth at 2.4 GHz
     - skin factor
   * - TopMetal2
     - 3.0 µm
     - 0.011 Ω/sq
     - 3.30 µΩ·cm
     - 1.87 µm
     - 2.01
   * - TopMetal1
     - 2.0 µm
     - 0.018 Ω/sq
     - 3.60 µΩ·cm
     - 1.95 µm
     - 1.60
   * - TopVia2
     - 0.9 µm cut
     - 1.1 Ω a cut
     -
     -
     -

Capacitance
-----------

Two calculations give the metal's capacitance, and both are lumped the same way, by the
energy stored in differential drive. The potential along the spiral comes from the
partial inductances with the differential current, u = 1 at LA, −1 at LB and 0 at LC. A
piece with capacitance c to the substrate adds c⟨u²⟩ to C1 (half A) or C2 (half B), and
the rest goes to C3, so the total to the substrate is kept. A coupling c between two pieces
adds c⟨(u1 − u2)²⟩/4 to C4. Neighbouring turns belong to opposite halves, so the coupling
between turns gives most of C4. The split is right for differential drive only.

The full view takes closed forms. Each segment's capacitance to the substrate is the single
line over a plane of Simple Formulas for Two- and Three-Dimensional Capacitances (Sakurai and
Tamaru, IEEE Transactions on Electron Devices, 1983), C/ε = 1.15 w/h + 2.80 (t/h)^0.222, with
h the height of the metal's lower face (TopMetal2 11.63 µm, εr 4.18 in series). An edge that
faces a neighbour within h takes the plate over half the gap instead, if smaller. Side by
side segments couple by the same paper's coupled-line term with the sidewall plate t/s as
its floor, and underpasses by a plate across the 2.8 µm of oxide above TopMetal1. At the
design point s/h and t/h lie under the term's fitted range, so it is an estimate.

The signed-off runs take the extractor's capacitance instead (below), and the model given
to signoff holds L and R only.

Extraction
----------

Magic cannot extract the spiral, so signoff takes the project's own extraction of every cell
that holds one (``extracted`` in ``signoff/primitives.toml``), and its LVS runs the kit's
KLayout deck. ``python -m pelac.pex CELL GDS SCHEMATIC OUT`` makes it with klayout-pex 0.6.12
(2.5D engine, capacitance only, one thread) in ``.venv-pex``, a Python 3.12 environment that
``make pex-venv`` installs from the pinned ``pex-requirements.txt``. It writes a flat
netlist with the schematic's ports, the kit devices as X lines and the wiring as C lines.
kpex's deck leaves out all metal under the IND marker, so ``pelac.spiral_capacitance``
extracts the winding apart. It draws the spiral alone, takes away IND and every TopVia2 so
that each piece of metal between vias is a net, labels the pieces, runs kpex on it, lumps
the result as above and adds C1 to C4 as C lines on the device's own nodes. A result is kept
in ``build/kpex/winding`` for one set of sizes and the same sources.

kpex writes every MOS finger and every cap_cmim unit as a device of its own, and ngspice's
time goes with the count of instances. ``pelac.pex`` therefore writes equal fingers on the
same four nets, of one width and length, as one finger with ``m`` set to their count, each
finger's areas and perimeters shared out to the net it touches, and equal units with the same
plates as one unit with ``m``. Capacitors with both plates on one net are left out, as the
LVS tools leave them. ``m`` is used rather than ``ng`` on a merged width, because the kit's
model gives a device of 8 fingers of 5 µm, written as ``ng=8``, 21 % less gate capacitance
and 21 % less drain capacitance than the same 8 fingers written one by one (a probe at tt,
0.7 V on the gate), while ``m=8`` matches them; the test
``test_merged_fingers_simulate_as_the_fingers`` holds the current and both capacitances of a
merged device within 0.1 % of its fingers. ``--fingers`` writes the netlist as kpex gave it.

Two mendings of kpex 0.6.12 run in its launcher, ``pelac/kpex_kit.py``. kpex has no device
model to write the kit's inductors with, so the launcher adds one. Its 2.5D engine also gives
two lines of one metal exactly half of the technology's sidewall capacitance c / (s + offset),
on Metal1, TopMetal1 and TopMetal2 alike, which on TopMetal2 lies under the plate between the
two sidewalls alone. The launcher doubles the coefficients, and the test
``test_two_topmetal2_lines_couple_as_the_technology_says`` holds the result within 1 % of the
technology's value.

At the design point the two calculations give, in fF (``python -m pelac.spiral_capacitance
4 8 2.1 295``):

.. list-table::
   :header-rows: 1

   * - capacitance
     - klayout-pex, signed off
     - closed forms, full view
   * - C1, LA to SUB
     - 39.1
     - 41.1
   * - C2, LB to SUB
     - 41.0
     - 41.3
   * - C3, LC to SUB
     - 132.9
     - 139.9
   * - C4, LA to LB
     - 46.6
     - 47.4
   * - total to the substrate
     - 213.0
     - 222.3
   * - between turns of one metal
     - 117.2
     - 151.4
   * - between the underpasses and the turns
     - 29.6
     - 7.9

kpex cannot see coupling between turns of one piece (the outer turn, the tap and half of the
next turn are one TopMetal2 net between vias), which the closed forms put at 27.6 fF, 1.9 fF
of it in C4.

Checks
------

The resonance check is the specification's acceptance for the spiral. ``python
benches/spiral_resonance.py MODEL`` loads a full view with a capacitor across LA and LB that
tunes it to 2.4 GHz (LC and SUB grounded) and finds where the phase of the differential
impedance falls through 0. It compares that with equation (1) of Active Class-C LC Phase
Shifter with Automatic Amplitude Control (section II.A), ω0 = 1/√(LC), with L and C read
back from the model's text: L = L1 + L2 + 2k√(L1L2), and C the capacitor plus the model's
capacitance across LA and LB. ``--sizes`` runs the three sizes of the table below, each
drawn by the primitive, and under signoff the same bench runs on the extracted cell
(row ``spiral_resonance``). The series R lowers the zero-phase frequency by about 1/(2Q²),
which is the whole of the errors. The runner fails on a missing or failing ngspice, an
unread line of the model or netlist, and a missing figure.

L has not been compared with measured spirals, because no published table of measured
octagonal spirals could be found with the search available here.

The bench ``spiral`` of ``signoff/primitives.toml`` runs the extracted proof cell
``spiral_ring`` with 1 A ac from LA to LB. Its rows hold L at 100 MHz within 10 % of the
sizing's 7.5 nH (``spiral_l``) and Q at 2.4 GHz and 27 °C at least the sizing's 8
(``spiral_q``), so the tank is sized below the model's Q.

Figures
-------

The sizes are 8 µm wide at 2.1 µm spacing. Runs: (a) ``python -m pelac.spiral_model TURNS 8
2.1 OUTER``, (b) ``python benches/spiral_resonance.py --sizes``, (c) ``signoff run
signoff/primitives.toml`` on the extracted ``spiral_ring`` (bench ``spiral``, corners tt
27 °C, ss 125 °C and ff −40 °C), all from this release.

.. list-table::
   :header-rows: 1

   * - figure
     - 2 turns, 200 µm
     - 4 turns, 295 µm (drawn)
     - 6 turns, 350 µm
     - run
   * - L, current sheet
     - 1.535 nH
     - 7.553 nH
     - 17.23 nH
     - (a)
   * - L, partial inductances
     - 1.445 nH
     - 7.180 nH
     - 16.61 nH
     - (a)
   * - L_A, M
     - 0.491, 0.277 nH
     - 2.128, 1.649 nH
     - 4.682, 3.933 nH
     - (a)
   * - k
     - 0.564
     - 0.775
     - 0.840
     - (a)
   * - common-mode L
     - 0.101 nH
     - 0.244 nH
     - 0.378 nH
     - (a)
   * - R at DC and 27 °C (vias)
     - 2.15 Ω (0.28 Ω)
     - 5.57 Ω (0.55 Ω)
     - 9.29 Ω (0.83 Ω)
     - (a)
   * - R at 2.4 GHz, 27 °C and 125 °C
     - 3.94, 5.41 Ω
     - 10.44, 14.33 Ω
     - 17.57, 24.11 Ω
     - (a)
   * - Q at 2.4 GHz, 27 °C and 125 °C
     - 5.9, 4.3
     - 10.9, 7.9
     - 14.8, 10.8
     - (a)
   * - C across LA and LB, closed forms
     - 21.2 fF
     - 68.0 fF
     - 126.0 fF
     - (a)
   * - resonance against equation (1)
     - 1.46 %
     - 0.42 %
     - 0.23 %
     - (b)
   * - L at 100 MHz, extracted
     -
     - 7.547 nH
     -
     - (c), tt
   * - Q at 2.4 GHz, extracted, −40, 27 and 125 °C
     -
     - 12.9, 9.6, 7.0
     -
     - (c)
   * - self-resonance, extracted
     -
     - 7.05 GHz
     -
     - (c), tt
   * - C across LA and LB, extracted
     -
     - 67.0 fF
     -
     - (c), bench ``spiral_resonance``
   * - resonance against equation (1), extracted
     -
     - 0.23 to 0.80 %
     -
     - (c), bench ``spiral_resonance``

The extracted Q is lower than the model's own because the self-capacitance raises the
current in the turns at 2.4 GHz. The spiral adds about 0.75 s a simulated µs at T/40 to a
transient run (an ngspice probe of the extracted cell with its tuning capacitor, one thread).

Limits
------

The model leaves out the proximity and eddy-current losses in the turns, the crowding of
current at the strips' edges, and all substrate loss, so it is likely to overstate Q, which
is why the tank is sized at Q = 8 with the low-Q case on top. The current-sheet L is
probably 3 to 5 % high for 3 µm of metal. The capacitances are lumped for differential
drive, and the common mode sees them only roughly. The spiral's 67 fF across LA and LB is
about 134 fF a side of the tank, more than the 110 fF that the plan gave the spiral,
detector gates and wiring together (R-12).
