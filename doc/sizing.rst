Tank sizing
===========

``pelac.sizing`` sizes the phase shifter's tank from equations (1) and (2) of Active
Class-C LC Phase Shifter with Automatic Amplitude Control, section II. The spiral's series
resistance is turned into its parallel equivalent at the operating frequency, which is
exact at one frequency, and any shunt loss is added in parallel. Everything is given a side
of the differential tank: a side holds half the inductance and twice the differential
capacitance.

``size_tank()`` centres the range on resonance at the typical corner and then finds the
smallest capacitance ratio whose range, at the low-Q case, reaches the target at the worse
of the two capacitor corners. Only the switched part of the tank moves with the MIM corner.
The result holds C_min and C_max a side, their ratio, the LSB (the switched capacitance of
one code step), the fixed capacitance a side that is left for the devices, detector,
PA driver, spiral and wiring (C_min less the array's own off-state capacitance,
``array_off``), and the ranges at the low-Q case and at tt, 27 °C. ``tank_unit_side()``
gives the side of the square cap_cmim unit whose step in the extracted array is the LSB.

Design point
------------

The inputs are the plan's, and the spiral is not built yet.

.. list-table::
   :header-rows: 1

   * - input
     - value
   * - frequency
     - 2.4 GHz
   * - differential inductance
     - 7.5 nH
   * - spiral Q at 27 °C
     - 8
   * - temperature coefficient of the spiral's resistance
     - 3800 ppm/K
   * - low-Q case
     - 125 °C, spiral resistance 30 % over its model
   * - detector bias shunt (R-7)
     - 4 kΩ differential
   * - MIM corners
     - 0.9 (cap_bcs) and 1.1 (cap_wcs) of typical
   * - codes
     - 63 LSB (6 bits)
   * - phase range at the low-Q case
     - at least 95°

Two figures of the extracted 6-bit array enter the sizing. With every top plate floating
the array adds 73.7 fF a side (``ARRAY_OFF_F``), and a unit steps by 0.960 of its
cap_cmim model (``UNIT_STEP``), because its top plate's own capacitance stays in series
when the switch is open. Both were read from the ``tank`` bench at tt on the extracted
cap_array6 and must be read again when the array's drawing changes.

.. list-table::
   :header-rows: 1

   * - sized figure
     - value
   * - C_min a side
     - 812.3 fF
   * - C_max a side
     - 1497.0 fF
   * - ratio
     - 1.843
   * - LSB a side
     - 10.87 fF
   * - fixed capacitance left a side
     - 738.6 fF
   * - range at the low-Q case, cap_bcs
     - 95.0°
   * - range at the low-Q case, cap_wcs
     - 105.0°
   * - range at tt, 27 °C
     - 125.2°
   * - unit side of the 6-bit array
     - 2.695 µm

The plan expects about 110° at the typical corner. The sizing gives 125.2° there with the
spiral at its model's resistance. With the 30 % excess, the ``tank`` bench reads 114.8° at
27 °C.

Check against ngspice
---------------------

The ``tank`` bench (``benches/tank.py``, a command that signoff runs at every corner) builds
the half tank in ngspice around the extracted cap_array6: an ideal L/2 with its series
resistance at the corner's temperature and 30 % over the model, the shunt, the sized fixed
capacitance as an ideal capacitor, and the array with the top plates of the on bits
grounded and those of the off bits floating. An ac current at 2.4 GHz gives C a side from
the node's admittance less the inductor and shunt branches, and the phase from the node
voltage, at codes 0 and 63. Each figure is compared with ``pelac.sizing`` at the same
temperature and capacitor corner. The figures below are from the signoff run of
``signoff/primitives.toml`` that this chapter records.

.. list-table::
   :header-rows: 1

   * - run
     - C_min (fF)
     - C_max (fF)
     - LSB (fF)
     - range
   * - tt, 27 °C
     - 812.57
     - 1497.8
     - 10.877
     - 114.82°
   * - tt, 125 °C
     - 812.57
     - 1498.1
     - 10.881
     - 100.63°
   * - ss (cap_wcs), 125 °C
     - 812.92
     - 1566.7
     - 11.965
     - 105.02°
   * - ff (cap_bcs), 125 °C
     - 812.15
     - 1429.4
     - 9.798
     - 95.10°

Over all runs the largest differences from the sizing are 0.07 % for C_min, 0.08 % for
C_max, 0.11 % for the LSB and 0.05 % for the range, against the 10 % of the rows
``sizing_cmin``, ``sizing_cmax``, ``sizing_lsb`` and ``sizing_range``. The row
``tank_range_low_q`` holds the range at 125 °C to at least 95°. The tests hold equation (1)
against a hand calculation (1.1727 pF a side at 2.4 GHz and 7.5 nH) and the bench's
switched capacitance against 63 units of the cap_cmim model.

The switches are ideal in this bench, so their loss and off-state capacitance are not in
the range. The 5° between the 95° sized here and the 90° of the phase range row are kept
for them and for the spiral's model. The drawn switched array and its own sizing are in
the chapter Switched array and decoder.

Tail current
------------

``tail_current(tank, code, peak=0.4, ...)`` gives the tail current for a differential peak
swing at a code as peak / (η·|Z_d|), with |Z_d| the two sides of the half tank in series at
the code's capacitance and η = ``PULSE_EFFICIENCY`` = 0.85, the plan's ratio of the
differential fundamental current to the tail current. The core's open-loop study compares it
with ngspice on the extracted core at every corner point and at the low-Q case (chapter
Class-C core). Its range is within 10 % there, and its worst current is 7 to 49 % under
ngspice's, because η at the end codes is 0.64 to 0.76, and the miss stands in
``signoff/pending``.
