Primitives
==========

Every Pelac primitive is a Python function that takes sizes in µm and returns a
klayout.db cell with its ports labelled on metal (a pin shape and a text on the pin and
text layers). Layer numbers are read from the kit's layer properties under
``$PDK_ROOT/ihp-sg13g2`` at run time, and every size is checked against the SG13G2 Layout
Rules before anything is drawn. A size that a rule forbids raises ``RuleError`` (a
``ValueError``) whose message names the parameter and the rule, so a cell that would fail
DRC is never returned.

Devices
-------

``pelac.devices`` draws the sg13_lv_nmos from Activ, GatPoly, Cont and Metal1 only, with
the fingers sharing their diffusions and every diffusion contacted and strapped in
Metal1. nSD is not drawn because the kit's LVS excludes it from MOS recognition. Fingers
narrower than 0.30 µm get a widened diffusion at each contact. It also draws ptap
substrate ties and rings (Activ, pSD, Cont, Metal1) and via stacks from Metal1 up to
Metal5.

.. list-table::
   :header-rows: 1

   * - generator
     - parameter
     - smallest accepted
     - rule
   * - every generator
     - any coordinate or size
     - 5 nm grid
     - Offgrid
   * - ``nmos``
     - ``w`` (a finger)
     - 0.15 µm
     - Act.a
   * - ``nmos``
     - ``l``
     - 0.13 µm
     - Gat.a1
   * - ``ptap``
     - width and height
     - 0.30 µm
     - Cnt.a and Cnt.c
   * - ``via_stack``
     - box side
     - 0.29 µm
     - V1.a and V1.c1

Pair
----

``pelac.primitives.pair.pair(layout, w, l, fingers, dummies=2, name=None)`` draws a
matched pair of sg13_lv_nmos devices in one row. Each side has ``fingers`` fingers of
width ``w``, placed as two-finger units in the order ABBA, so both sides share one
centroid. ``dummies`` dummy fingers close each end of the row, with their gates on VSS
and both diffusions on S. A closed ptap ring around the row ties the body to VSS.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - DA, DB
     - Metal2 rail over the fingers, DA above and DB below S
     - drains
   * - S
     - Metal2 rail in the middle
     - common source
   * - GA, GB
     - Metal1 rail over the gate heads, GA on top and GB below
     - gates
   * - VSS
     - Metal1, the tie ring
     - body and dummy gates

``fingers`` must be a multiple of 4, ``dummies`` at least 1, and ``w`` at least 1.15 µm,
which three Metal2 rails over the fingers need (M2.a, M2.b and V1.c1). A level above
reaches GA and GB inside the tie ring with Via1.

Guard ring
----------

``pelac.primitives.guard_ring.guard_ring(layout, box, width=0.30, name="guard_ring",
net="VSS")`` draws a closed ptap ring of the given width around ``box``
(x0, y0, x1, y1 or a ``DBox``), contacted on all four sides and strapped in Metal1, with
one pin on its top side. The width must hold one contact with its enclosure (Cnt.a and
Cnt.c), the box must leave a pSD notch of at least 0.31 µm (pSD.b) and a pSD hole of at
least 0.25 µm² (pSD.l).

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
     - 2 × 16 fingers of 5 µm at 0.13 µm, two dummies at each end
     - 19.74 × 6.94
     - 137.0
     - 50.5
     - 67.4
     - 98.6
   * - pair_long
     - 2 × 4 fingers of 2 µm at 1 µm, one dummy at each end
     - 15.18 × 3.94
     - 59.8
     - 18.4
     - 9.63
     - 68.2
   * - pair_ring
     - pair_classc's pair inside a guard ring on VSS
     - 21.40 × 8.60
     - 184.0
     - 50.6
     - 67.4
     - 98.6

In that run the two drains of each pair differ by less than 0.002 % and the two gates by
less than 0.07 %, against the 1 % of the project's own rows.

The kit's KLayout LVS reads MOS devices only from M lines, while ngspice needs the kit's
sg13_lv_nmos as a subcircuit call. ``pelac.lvs`` therefore gives the deck a copy of the
schematic in which the X lines of the kit's four MOS models become M lines. It judges the
result from the deck's cross-reference alone, because ``run_lvs.py`` exits 0 on a
mismatch.
