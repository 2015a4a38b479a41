PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all venv gds centroid klayout-lvs signoff test clean

all: gds centroid klayout-lvs signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

gds: venv
	$(PY) design/primitives/proof_cells.py build/gds

centroid: gds
	$(PY) -m pelac.centroid build/gds/cap_array3.gds cap_array3
	$(PY) -m pelac.centroid build/gds/cap_array6.gds cap_array6

klayout-lvs: gds
	$(PY) -m pelac.lvs --config signoff/primitives.toml

signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/phase_shifter.toml

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
