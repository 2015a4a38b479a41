ROOT := $(abspath ../..)
PY := $(ROOT)/.venv/bin/python
NETLIST := schematic
RUN := $(ROOT)/build/core_open_loop/$(NETLIST)
POINTS := $(shell $(PY) study.py points)
SOURCE_schematic := $(ROOT)/design/phase_shifter/core.spice $(ROOT)/design/primitives/inductor3_full.spice
SOURCE_extracted := $(ROOT)/build/pex/core.spice $(ROOT)/design/primitives/inductor3_lr.spice
export PDK := ihp-sg13g2

.PHONY: all runs table

# each point runs its 64 codes in turn with one ngspice of one thread, so make -j4 runs four at once
all: runs
	$(PY) study.py table $(NETLIST)

runs: $(foreach point,$(POINTS),$(RUN)/$(point)/point.json)

table:
	$(PY) study.py table $(NETLIST)

$(RUN)/%/point.json: $(SOURCE_$(NETLIST)) $(ROOT)/design/phase_shifter/pa_driver.spice
	$(PY) study.py point $(NETLIST) $*
