PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHON_EXE ?= /opt/eda/bin/python3

# klayout-pex needs Python 3.12 or later, so it has an environment of its own
PEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
PEX_VENV := .venv-pex

.PHONY: all venv pex-venv gds centroid spiral-models netlists pex klayout-lvs signoff test clean

all: gds centroid klayout-lvs signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

pex-venv: $(PEX_VENV)/installed

$(PEX_VENV)/installed: pex-requirements.txt
	rm -rf $(PEX_VENV)
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q uv==0.13.15
	$(PEX_VENV)/bin/uv pip install -q --python $(PEX_VENV)/bin/python -r pex-requirements.txt
	touch $@

gds: venv
	$(PY) design/primitives/proof_cells.py build/gds
	$(PY) design/phase_shifter/core.py build/gds

centroid: gds
	$(PY) -m pelac.centroid build/gds/cap_array3.gds cap_array3
	$(PY) -m pelac.centroid build/gds/cap_array6.gds cap_array6

# the committed views are compared with these by signoff's rebuilt check
spiral-models: venv
	$(PY) design/primitives/spiral_models.py build/spiral

# xschem's netlists of the phase shifter's schematics, which the committed ones must equal
netlists:
	$(PYTHON) design/phase_shifter/netlist.py build/netlist

pex: gds pex-venv
	$(PY) -m pelac.pex spiral_ring build/gds/spiral_ring.gds design/primitives/spiral_ring.spice build/pex/spiral_ring.spice
	$(PY) -m pelac.pex core build/gds/core.gds design/phase_shifter/core.spice build/pex/core.spice

klayout-lvs: gds
	$(PY) -m pelac.lvs --config signoff/primitives.toml

signoff: gds spiral-models netlists pex
	signoff run signoff/primitives.toml
	signoff run signoff/phase_shifter.toml

test: venv pex-venv
	$(PY) -m pytest -q

clean:
	rm -rf build
