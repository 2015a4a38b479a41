PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all venv gds klayout-lvs signoff test clean

all: gds klayout-lvs signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

gds: venv
	$(PY) design/primitives/proof_cells.py build/gds

klayout-lvs: gds
	$(PY) -m pelac.lvs --config signoff/primitives.toml

signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/phase_shifter.toml

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
