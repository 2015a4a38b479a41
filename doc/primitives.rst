Primitives
==========

Every Pelac primitive is a Python function that takes sizes in µm and returns a
``Drawn`` pair: the klayout.db cell and its ports. Sizes carry the kit's names and meaning,
so ``w`` is the total width of ``ng`` fingers (``w=80 ng=16`` draws sixteen fingers of
5 µm, as ``w=80u ng=16`` does on the kit's symbol). Each port maps a name to a ``Port`` of
layer and box (a ``DBox`` in µm, in the cell's own coordinates), and every port is drawn as
a pin shape with its text on the pin and text purposes. A level above connects to the box
after moving it by the instance's placement.

A layout holds one cell for one set of sizes. A second call with the same sizes returns
the first cell and its ports, because the sizes and ports are kept in the cell's meta
information (which is not written to GDS). A ``name`` that is already a cell of other
sizes, or a second name for sizes already drawn, is refused.

Layer numbers are read from the kit's layer properties under ``$PDK_ROOT/ihp-sg13g2`` at
run time, and every size is checked against the SG13G2 Layout Rules and the kit's device
limits before anything is drawn. A size that a rule forbids raises ``RuleError`` (a
``ValueError``) whose message names the parameter and the rule, so a cell that would fail
DRC is never returned. The rules in ``pelac.technology`` are typed from the SG13G2 Layout
Rules, and ``kit_differences()`` compares each with the kit's PCell technology parameters,
so a test fails when the kit changes.

Devices
-------

``pelac.devices`` draws the sg13_lv_nmos from Activ, GatPoly, Cont and Metal1 only, with
the fingers sharing their diffusions and every diffusion contacted and strapped in
Metal1. nSD is not drawn because the kit's LVS excludes it from MOS recognition. Fingers
narrower than 0.30 µm get a widened diffusion at each contact. It also draws ptap
substrate ties and rings (Activ, pSD, Cont, Metal1) and via stacks from Metal1 up to
Metal5. ``nmos(layout, w, l, ng=1, name=None)`` returns a cell without pins.
``pmos(layout, w, l, ng=1, name=None)`` draws the sg13_lv_pmos in the same way, with pSD
over the row, an NWell around it and an n+ tie in the NWell below the row on Metal1, so
the body can be taken to VDD. ``ntap`` draws such a tie on its own. The kit's LVS does
not compare ``ng``, so a schematic with the wrong finger count still matches.

``cap_cmim(layout, w, l, name=None)`` draws a MIM capacitor of ``w`` by ``l``: the MIM
layer over a Metal5 bottom plate (MIM.c), Vmim cuts of the TopVia1 size and space inside
MIM.d, and a TopMetal1 patch over them of at least TM1.a. Its ports are PLUS on TopMetal1
(the top plate, which LVS lists first) and MINUS on Metal5. ``rppd(layout, w, l,
name=None)`` draws a straight p+ poly resistor (``b`` = 0) with its body under SalBlock and
PolyRes, pSD and EXTBlock around the poly, and one contact row in each head at exactly
Rppd.c from the SalBlock. Its ports PLUS and MINUS are on Metal1, and its body terminal is
the substrate.

.. list-table::
   :header-rows: 1

   * - generator
     - parameter
     - accepted
     - rule
   * - every generator
     - any coordinate or size
     - 5 nm grid
     - Offgrid
   * - ``nmos``
     - ``w / ng`` (a finger)
     - 0.15 to 10 µm
     - Act.a, the kit's nmos_maxW
   * - ``nmos``
     - ``l``
     - 0.13 to 10 µm
     - Gat.a1, the kit's nmos_maxL
   * - ``nmos``
     - ``ng``
     - 1 to 100
     - the kit's nmos_maxNG
   * - ``pmos``
     - ``w / ng`` (a finger)
     - 0.15 to 10 µm
     - Act.a, the kit's pmos_maxW
   * - ``pmos``
     - ``l``
     - 0.13 to 10 µm
     - Gat.a2, the kit's pmos_maxL
   * - ``pmos``
     - ``ng``
     - 1 to 100
     - the kit's pmos_maxNG
   * - ``ptap``
     - width and height
     - from 0.30 µm
     - Cnt.a and Cnt.c
   * - ``via_stack``
     - box side
     - from 0.29 µm
     - Vn.a and Vn.c1 of the lowest via
   * - ``cap_cmim``
     - ``w`` and ``l``
     - 1.14 to 1000 µm
     - MIM.a, the kit's cmim_maxLW
   * - ``cap_cmim``
     - ``w`` × ``l``
     - 1.30 to 5625 µm²
     - MIM.f and MIM.g
   * - ``rppd``
     - ``w``
     - 0.50 to 1000 µm
     - Rppd.a, the kit's rppd_maxW
   * - ``rppd``
     - ``l``
     - 0.50 to 1000 µm
     - Rppd.e, the kit's rppd_maxL

Pair
----

``pelac.primitives.pair.pair(layout, w, l, ng, dummies=2, name=None)`` draws a matched
pair of sg13_lv_nmos devices in one row. Each side has ``ng`` fingers and a total width of
``w``, placed as two-finger units in the order ABBA, so both sides share one centroid.
``dummies`` dummy fingers of the same width close each end of the row, with their gates on
VSS and both diffusions on S. A closed ptap ring around the row ties the body to VSS. The
default name is ``pair_w{w}_l{l}_ng{ng}_d{dummies}`` with sizes in nm.

The row reads from left to right as follows. Each unit shares its drain between its two
gates, and neighbouring units share a source.

.. list-table::
   :header-rows: 1

   * - place in the row
     - gates
     - diffusions
   * - left end
     - ``dummies`` dummies
     - S
   * - unit 1
     - A, A
     - S, DA, S
   * - unit 2
     - B, B
     - S, DB, S
   * - unit 3
     - B, B
     - S, DB, S
   * - unit 4
     - A, A
     - S, DA, S
   * - units 5 on
     - ABBA again, ``ng / 2`` units in all
     - as above
   * - right end
     - ``dummies`` dummies
     - S

The ports lie in this order from the bottom of the cell to its top.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - (VSS)
     - Metal1
     - bottom side of the tie ring, not a pin
   * - GB
     - Metal1
     - rail over the bottom gate heads, inside the tie ring
   * - DB
     - Metal2
     - lowest rail over the fingers
   * - S
     - Metal2
     - middle rail over the fingers
   * - DA
     - Metal2
     - highest rail over the fingers
   * - GA
     - Metal1
     - rail over the top gate heads, inside the tie ring
   * - VSS
     - Metal1
     - top side of the tie ring

``ng`` must be a multiple of 4, ``dummies`` at least 1, and ``w / ng`` at least 1.15 µm,
which three Metal2 rails over the fingers need (M2.a, M2.b and V1.c1). A level above
reaches GA and GB inside the tie ring with Via1.

Guard ring
----------

``pelac.primitives.guard_ring.guard_ring(layout, inner_x, inner_y, width=0.30, net="VSS",
name=None)`` draws a closed ptap ring of the given width around an opening of
``inner_x`` by ``inner_y``, whose lower left corner is the cell's origin. It is contacted
on all four sides and strapped in Metal1, with one pin, named ``net``, on its top side. The
width must hold one contact with its enclosure (Cnt.a and Cnt.c), and the opening must
leave a pSD notch of at least 0.31 µm (pSD.b) and a pSD hole of at least 0.25 µm² (pSD.l).

Capacitor array
---------------

``pelac.primitives.capacitor_array.capacitor_array(layout, weights, w, l=None,
name=None)`` draws a common-centroid array of cap_cmim units of ``w`` by ``l`` (square when
``l`` is left out). ``weights`` lists each weight as a count of units, for example
``[1, 2, 4, 8, 16, 32]`` for a binary array, or ``[1, 2, 4, 8, 8, 8, 8, 8, 8, 8]`` for
three binary bits and seven unary units of 8. A ring of dummy units surrounds the array.

All units share their top plate, the common node B, through one TopMetal1 sheet, which is
the tank side. Each unit has its own Metal5 bottom plate, so a weight's wiring runs in
Metal4 below the plates and faces the TopMetal1 sheet only across the 0.24 µm gaps between
plates. Every
unit therefore sees the same surroundings, and the capacitance from B to a weight stays in
proportion to its count. The dummies have both plates on D, a Metal5 ring tied by TopVia1
to a TopMetal1 frame.

The units sit in the smallest grid, nearest to square, that holds every unit; a grid with
an odd weight has an odd number of rows and columns. The centre unit takes the odd weight,
or is a spare when there is none. All other units are placed in pairs that are
point-symmetric about the centre, from the centre outwards, each pair to the weight
furthest behind its share, so every weight's centroid is the array's centre. Units left
over in a larger grid are spares from B to D. ``python -m pelac.centroid LAYOUT CELL``
finds each weight's units in the GDS through its wiring and fails when a centroid is more
than one grid step from the centre of the MIM shapes. ``make`` runs it on both proof cells.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - B
     - TopMetal2
     - strap over the top row, joined to the TopMetal1 sheet with TopVia2
   * - D
     - TopMetal1
     - left side of the dummy frame
   * - T0 to Tn
     - Metal3
     - one bus a weight below the array, pins at the left end, T0 the first weight

Under each column of units one Metal4 track runs for each weight in that column, tapped
to the plates with two Via4 cuts and to the weight's Metal3 bus with Via3. The tracks of a
column are spread evenly under it, short tracks are placed between long ones and equal
weights side by side, and the buses of unequal weights are two bus pitches apart. This
keeps the coupling between weights low, which a switched array needs: with packed tracks
the weights 16 and 32 of cap_array6 coupled by 92 fF, and after the change by 41 fF. The units are
spaced 1.44 µm apart, as two MIM.c enclosures and the wide-metal space M5.e need, and the
B sheet and the D frame are kept TM1.b apart.

A weight list is refused when it is empty, holds something other than a whole number of
at least 1, or holds more than one odd weight, because only the centre unit can centre an
odd weight. A unit is refused under MIM.a or MIM.f or off grid, and a column whose tracks
do not fit under a unit (M4.a and M4.b) names ``w``.

Spiral
------

``pelac.primitives.spiral.spiral(layout, turns, width, spacing, outer, name=None)`` draws a
symmetric, centre-tapped octagonal spiral that the kit's KLayout LVS recognises as its
inductor3 device. ``outer`` is the diameter across the flats of the outer turn's outer
edge, and the deck reads back ``d`` as the opening across the flats of the inner turn,
``outer`` − 2 ``turns`` ``width`` − 2 (``turns`` − 1) ``spacing``. Each turn is a regular
octagon on TopMetal2 with its 45° sides drawn from grid points, so every edge is at 0°, 45°
or 90°. Neighbouring turns change over at crossings, alternately at the top and the bottom,
where one path stays on TopMetal2 and the other passes under it on TopMetal1 of the same
width, with a TopVia2 array at each end. Half A takes the bottom crossings on TopMetal1 and
half B the top ones.

LA and LB leave the inner turn at its bottom on TopMetal1 and pass under the outer turns to
the lower edge of the IND marker, 30 µm below the outer turn, as the kit's device does. LC
leaves the middle of the outer turn on TopMetal2. The marker is an octagon 30 µm larger than
the spiral, and PWell.block and the fill blocks of every metal and of Activ and GatPoly
cover it. NoRCX is not drawn, so an extractor sees the spiral's capacitance. The text
``inductor3`` on TEXT names the device for the deck.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - LA
     - TopMetal1
     - left lead, across the marker's lower edge
   * - LC
     - TopMetal2
     - centre tap lead, on the axis
   * - LB
     - TopMetal1
     - right lead, mirror image of LA

Each pin is also drawn on IND.pin with its text on IND.text, which the deck reads. The
deck sorts the device's terminals from left to right (LA, LC, LB), and its fourth terminal is
the substrate under the marker, which a guard ring ties to VSS.

.. list-table::
   :header-rows: 1

   * - parameter
     - accepted
     - rule
   * - ``turns``
     - even, from 2
     - the kit's inductor3 minimum, and the centre tap on the outer turn's lower side
   * - ``width``
     - 2 to 30 µm
     - TM2.a and the kit's Wmin, Slt.c (no slits are drawn)
   * - ``spacing``
     - from 2.1 µm
     - TM2.b and the kit's Smin
   * - ``width``, ``spacing``, ``outer``
     - multiples of 0.01 µm
     - Offgrid, for the half widths of the centre lines
   * - opening
     - room for a crossing's via pads, or for the leads, on the inner turn's flat sides
     - the kit's Dmin of 25.84 µm at least

``centre_lines(turns, width, spacing, outer)`` returns the same spiral as segments on their
centre lines, half A from LA and half B from LB, each to the tap, with the LC lead and the
TopVia2 count of each half. The lumped model (chapter Spiral model) is written from it.

The proof cell ``spiral_ring`` is the tank's spiral (4 turns, 8 µm, 2.1 µm, 295 µm) inside a
guard ring on VSS, 5 µm outside the marker. The kit's KLayout LVS reads it back as
``w=8u s=2.1u d=218.4u nr_r=4``, and the tests read back three sizes within the deck's 5 %.

Adding a primitive
------------------

A new primitive takes these parts.

* A module under ``pelac/primitives/`` whose function takes sizes under the kit's names,
  checks each lower and upper limit before drawing, asks ``reuse`` for a cell of the same
  sizes, draws its pins with ``Canvas.pin`` and returns ``keep(cell, ...)``. A rule it
  needs goes into ``pelac.technology`` under its name in the SG13G2 Layout Rules, with its
  kit key in ``kit_differences``.
* A proof cell in ``design/primitives/proof_cells.py`` and its schematic beside it, written
  from the circuit and not from the layout.
* The cell in ``[library]`` of ``signoff/primitives.toml``, where signoff runs DRC, LVS and
  extraction and ``make klayout-lvs`` runs the kit's KLayout LVS.
* A bench in ``benches/`` with its rows, where the primitive promises a figure such as a
  match.
* Tests: each limit at the limit and one grid step past it, the ports against the pins,
  one cell for one set of sizes.
* A line in README's table and a section here, and its row taken off ``signoff/pending``.

Proof cells
-----------

``design/primitives/proof_cells.py`` writes the proof cells, and their schematics lie
beside it. ``signoff run signoff/primitives.toml`` signs them off (the kit's KLayout DRC,
Magic and Netgen LVS, Magic extraction with capacitance only), and ``make klayout-lvs``
matches each in the kit's KLayout LVS. The figures below are from that signoff run, the
drain and gate capacitances at the tt corner from its bench ``pair_match`` (an ac run at
2.4 GHz with the gates at 0.5 V, the sources at 0 V and the drains at 1.2 V).

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - size (µm)
     - area (µm²)
     - wiring (fF)
     - drain capacitance a side (fF)
     - gate capacitance a side (fF)
   * - pair_classc
     - ``w`` = 80 µm and ``ng`` = 16 a side at ``l`` = 0.13 µm, two dummies at each end
     - 19.74 × 6.94
     - 137.0
     - 50.5
     - 67.4
     - 98.6
   * - pair_long
     - ``w`` = 8 µm and ``ng`` = 4 a side at ``l`` = 1 µm, one dummy at each end
     - 15.18 × 3.94
     - 59.8
     - 18.4
     - 9.63
     - 68.2
   * - pair_ring
     - pair_classc's pair inside a guard ring on VSS, the two rings joined by a 1 µm Metal1 strap across the top
     - 21.40 × 8.60
     - 184.0
     - 50.6
     - 67.4
     - 98.6

In that run the two drains of each pair differ by less than 0.004 % and the two gates by
less than 0.07 %, against the 1 % of the project's own rows.

The two capacitor arrays are measured by the bench ``array_weights``: with every top plate
grounded, an ac run at 2.4 GHz gives each weight's capacitance from B, and each is
compared with its share of the array's total.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - size (µm)
     - area (µm²)
     - wiring (fF)
     - weights at tt (fF)
     - largest share error
   * - cap_array3
     - weights 1, 2 and 4 of 4 µm units in a 3 × 3 grid, two spares, 16 dummies
     - 29.64 × 34.24
     - 1014.9
     - 63.0
     - 25.26, 50.40, 100.7
     - 0.27 % (weight 1, ff)
   * - cap_array6
     - weights 1 to 32 of 2.695 µm units in a 7 × 9 grid, 36 dummies, the tank's sized LSB
     - 47.93 × 47.32
     - 2267.6
     - 249.2
     - 11.76, 23.56, 47.05, 94.09, 188.0, 375.8
     - 0.30 % (weight 2, ff)

The project's rows hold every weight within 1 % of its share at every corner. A unit of
cap_array6 is 11.76 fF from B, against 11.32 fF of its cap_cmim model, because the
TopMetal1 sheet also covers the margin of its Metal5 plate.

The proof cell ``spiral_ring`` is signed off on the project's own extraction, because Magic
cannot extract the spiral, and its LVS is the kit's KLayout deck (chapter Spiral model). It
measures 365.66 × 366.66 µm (134070 µm²) with 261.7 fF of wiring in the signoff run of this
release.

The proof cells ``switched_array`` and ``decoder`` are the tank's switched array and
its decoder, drawn from these primitives and devices; the chapter Switched array and
decoder gives their design and figures.

The kit's KLayout LVS reads devices only from M, C and R lines, while ngspice needs the
kit's sg13_lv_nmos, cap_cmim and rppd as subcircuit calls. ``pelac.lvs`` therefore gives
the deck a copy of the schematic in which the X lines of the kit's four MOS models,
cap_cmim and rppd take those letters. Both LVS tools drop a capacitor whose plates are on
one net, so the arrays' schematics do not list the dummies. It judges the
result from the deck's cross-reference alone, because ``run_lvs.py`` exits 0 on a
mismatch.
