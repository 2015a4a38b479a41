# Pelac

Pelac is a Python library of klayout.db layout primitives for the IHP SG13G2 process at
1.2 V. Every device is drawn by Pelac itself; no kit PCell or macro is instanced. The
library is proved by one block drawn only from its primitives, a 2.4 GHz class-C LC phase
shifter with automatic amplitude control for the auxiliary path of a load-modulated
balanced PA.

| primitive | draws |
|---|---|
| `pelac.primitives.pair` | a matched, interdigitated sg13_lv_nmos pair with dummies at both ends |
| `pelac.primitives.guard_ring` | a closed, contacted ptap ring in Metal1 |
| `pelac.primitives.capacitor_array` | a common-centroid cap_cmim array of given weights with a ring of dummies |
| `pelac.primitives.spiral` | a symmetric, centre-tapped octagonal spiral that the kit's LVS reads as inductor3, and the centre lines its lumped model is written from |

The tank's switched array (three binary bits and seven unary units of 8 LSB, with gate
ramps) and the decoder that drives its ten lines from the six code bits are proof cells
drawn from these (chapter Switched array and decoder of the manual). The block's class-C
core, the pair with its tail capacitor, gate bias, spiral and switched array, is drawn by
`design/phase_shifter/core.py` to its xschem schematic and signed off with its
own extraction (doc/core.rst).

Sizes are given in µm under the kit's names: `w` is the total width of `ng` fingers, as in
the kit's devices and xschem symbols. Each primitive returns its cell and its ports (name to
layer and box), and draws one cell for one set of sizes in a layout. doc/primitives.rst is
the reference. `pelac.devices` also draws sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices, and
`pelac.sizing` sizes the tank (doc/sizing.rst). `pelac.spiral_model` writes the spiral's lumped
model from its drawn geometry, and `pelac.pex` extracts a cell that holds a spiral with
klayout-pex, writing equal fingers and capacitor units as one instance (doc/spiral.rst).

## Tools

The machine must have ngspice, xschem, Magic, Netgen, KLayout, the ihp-sg13g2 kit under
`$PDK_ROOT` and `signoff`. `signoff` is the project's sign-off: it runs the kit's DRC,
LVS and extraction and judges every row of the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

klayout-pex needs Python 3.12 or later. `make` builds `.venv-pex` for it with `PEX_PYTHON`
(pyenv's 3.12.1 unless the environment names another), from the pinned `pex-requirements.txt`.

`PYTHON_EXE` names a Python interpreter that has the `klayout` module. The kit's KLayout
DRC and LVS scripts (`run_drc.py`, `run_lvs.py`) run under it, from `make klayout-lvs` and
from the tests. `make` exports `/opt/eda/bin/python3` unless the environment sets it, and
`.ci/run` does the same.

## Commands

    make        # venv, every layout and netlist, the kit's KLayout LVS, signoff on every configuration
    make test   # the tests

`make` creates the virtual environment in `.venv` from `pyproject.toml`. Built files go to
`build/`, which is never committed.

| path | holds |
|---|---|
| `pelac/` | the library |
| `design/primitives/` | proof cells and their schematics |
| `design/phase_shifter/` | the block: xschem schematics, their generated netlists, the core's layout script |
| `signoff/` | configurations, the copy of the locked limits, the pending list |
| `tests/` | pytest; `cases/` for inputs the project writes, `fixtures/` for files from elsewhere, `faults/` for planted patches |
| `studies/` | short ngspice studies behind the design review |
| `doc/` | design review and reference manual |
