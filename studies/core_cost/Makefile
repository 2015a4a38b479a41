ROOT := $(abspath ../..)
PY := $(ROOT)/.venv/bin/python
RUN := $(ROOT)/build/core_cost
NAMES := $(shell $(PY) study.py names)
NETLISTS := $(RUN)/netlists/netlists.json
export PDK := ihp-sg13g2

.PHONY: all netlists runs table test

# each run is one ngspice of one thread at a time, so make -j3 runs three at once
all: test runs
	$(PY) study.py table

netlists: $(NETLISTS)

runs: $(foreach name,$(NAMES),$(RUN)/runs/$(name)/result.json)

table:
	$(PY) study.py table

test:
	$(PY) -m pytest -q test_lump.py

$(NETLISTS): $(ROOT)/build/kpex/core/core__core/core_k25d_pex_netlist.spice $(ROOT)/build/pex/core.spice $(ROOT)/pelac/pex.py
	$(PY) study.py netlists

$(RUN)/runs/%/result.json: $(NETLISTS) $(ROOT)/design/primitives/inductor3_lr.spice $(ROOT)/design/phase_shifter/pa_driver.spice
	$(PY) study.py run $*
