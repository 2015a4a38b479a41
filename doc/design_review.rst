Design review
=============

The plan of the phase shifter was read in a design review before anything was drawn.
Each finding below names the test or run that closes it. A finding is closed only by a
run that the project has made and named here; until then it is open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 34 40 18

   * - finding
     - title
     - closed by
     - state
   * - DR-1
     - The detector's output falls with swing, so V_FB goes to the OTA's non-inverting input
     - detector bench (slope with its sign at three swings, every corner, both temperatures) and the first closed-loop run of the block
     - open
   * - DR-2
     - A code step changes \|Z\| at once, so every switch gate is ramped by the same RC over 0.4 to 0.5 µs
     - step bench in both directions at all twelve corner points
     - open
   * - DR-3
     - The phase wraps at ±180°, so each code is taken relative to code 0 and wrapped into (−180°, 180°]
     - the phase post script's own cases, one straddling ±180°, and the MSB fault
     - open
   * - DR-4
     - The CI budget was added up at the wrong cost
     - cost of a simulated µs of the extracted block and the wall time of a whole run on this machine
     - open
   * - DR-5
     - The detector cannot sit at 0.7 V from 1.08 V, so V_FB sits near 0.3 V
     - DC run at ss, −40 °C, 1.08 V printing at least 0.15 V across the replica's current source
     - open
   * - DR-6
     - Start-up is longer than a code's dwell, so every run starts from a saved in-loop point
     - the post script's drifting-code case, and start-up runs at ss 125 °C 1.08 V and ff −40 °C 1.32 V
     - open
   * - DR-7
     - Layout faults may never reach a simulated row
     - signoff's faults check on the block, every layout fault rebuilding GDS and extraction
     - open
   * - DR-8
     - The shield check fails a clean layout unless wires inside the rings are exempt by rule
     - the layout check on the clean block, a side wall with a 1 µm gap and a shield without its plane
     - open
   * - DR-9
     - The OTA's floor keeps the tail current up at ff, −40 °C
     - DC runs at ss 125 °C (OTA at its ceiling) and ff −40 °C (OTA at its floor) printing the tail current ratio
     - open
   * - DR-10
     - The detector reads the common-mode second harmonic
     - the sweep's cm2f_mv at every code against a goal of 4 mV, and a spiral model with coupled halves
     - open
   * - DR-11
     - Noise at V_FB is multiplied on its way to V_REF, and the detector alone breaks the row
     - the noise row at every corner point, and the .noise contributions by device at tt
     - open
   * - DR-12
     - The replica does not follow the detector over temperature
     - detector bench at −40, 27 and 125 °C printing the zero-signal error, within 1 mV
     - open
   * - DR-13
     - 6 nH cannot meet both the phase range and the supply current
     - the sizing module's low-Q case against an ngspice tank run within 10 %, and the phase and supply current rows
     - open
   * - DR-14
     - Short windows cannot judge the settling rows
     - the step post script's case of a slow loop, which must report the window's length
     - open

Lesser points
-------------

.. list-table::
   :header-rows: 1
   :widths: 50 32 18

   * - point
     - closed by
     - state
   * - The extractor's capacitance of the spiral stands in signed-off runs, so the model given to signoff holds L and R only
     - the spiral's two model views from one generator
     - open
   * - A class-C η near 0.8 needs a tail capacitor of 2 to 10 pF; without one η is about 0.6
     - the core's open-loop study
     - open
   * - The noise bench sets the OTA's in-loop operating point before .noise
     - the noise bench on the aac cell
     - open
