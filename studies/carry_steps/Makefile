ROOT := $(abspath ../..)
RUN := $(ROOT)/build/carry_steps
PY := $(ROOT)/.venv/bin/python
CURES := unary unary_vb unary_track
POINTS := $(shell $(PY) study.py points)
STEPS := 31_32 32_31 15_16 16_15 47_48 48_47
export PDK := ihp-sg13g2

BIAS := $(foreach cure,$(CURES),$(foreach point,$(POINTS),$(RUN)/bias_$(cure)_$(point)/bias.json))
QUASI := $(foreach cure,$(CURES),$(foreach point,$(POINTS),$(RUN)/quasi_$(cure)_$(point)/quasi.json))
TANKS := $(foreach cure,$(CURES),$(foreach point,$(POINTS),$(foreach step,$(STEPS),$(RUN)/tank_$(cure)_$(point)_$(step)/tank.json)))

.PHONY: all runs table

# the ramps feed the table as well as the quasi-static runs
.SECONDARY:

# ngspice runs one thread each, so make -j6 runs six at once
all: runs
	$(PY) table.py $(CURES)

runs: $(BIAS) $(QUASI) $(TANKS)

table:
	$(PY) table.py $(CURES)

binary_array.spice: make_binary.py $(ROOT)/pelac/sizing.py
	$(PY) make_binary.py

$(RUN)/drive/drive.json: unary_array.spice
	$(PY) study.py drive

$(RUN)/vb_binary/vb.json: binary_array.spice
	$(PY) study.py vb binary

$(RUN)/vb_unary_vb/vb.json: unary_array.spice
	$(PY) study.py vb unary_vb

# a target matches the rule of its longest cure name, whose stem is the shortest
define cure_rules
$(RUN)/bias_$(1)_%/bias.json: $(2)
	$(PY) study.py bias $(1) $$*

$(RUN)/ramp_$(1)_%/ramp.json: $(2)
	$(PY) study.py ramp $(1) $$*

$(RUN)/quasi_$(1)_%/quasi.json: $(RUN)/ramp_$(1)_%/ramp.json
	$(PY) study.py quasi $(1) $$*

$(RUN)/tank_$(1)_%/tank.json: $(RUN)/drive/drive.json $(2)
	$(PY) study.py tank $(1) $$(subst _, ,$$*)
endef

$(eval $(call cure_rules,unary,unary_array.spice))
$(eval $(call cure_rules,binary,$(RUN)/vb_binary/vb.json))
$(eval $(call cure_rules,unary_vb,$(RUN)/vb_unary_vb/vb.json))
$(eval $(call cure_rules,unary_track,$(ROOT)/design/primitives/switched_array.spice))
