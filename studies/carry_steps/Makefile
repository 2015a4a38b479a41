ROOT := $(abspath ../..)
RUN := $(ROOT)/build/carry_steps
PY := $(ROOT)/.venv/bin/python
CURES := unary binary unary_vb
CORNERS := tt ss ff
STEPS := 31_32 32_31 15_16 16_15 47_48 48_47
export PDK := ihp-sg13g2

QUASI := $(foreach cure,$(CURES),$(foreach corner,$(CORNERS),$(RUN)/quasi_$(cure)_$(corner)/quasi.json))
TANKS := $(foreach cure,$(CURES),$(foreach corner,$(CORNERS),$(foreach step,$(STEPS),$(RUN)/tank_$(cure)_$(corner)_$(step)/tank.json)))
DECODER := $(RUN)/decoder/decoder.json

.PHONY: all runs table

# the ramps feed the table as well as the quasi-static runs
.SECONDARY:

# ngspice runs one thread each, so make -j3 runs three at once
all: runs
	$(PY) table.py

runs: $(QUASI) $(TANKS) $(DECODER)

table:
	$(PY) table.py

$(DECODER): $(ROOT)/design/primitives/thermometer3.spice
	$(PY) study.py decoder

binary_array.spice: make_binary.py $(ROOT)/pelac/sizing.py
	$(PY) make_binary.py

$(RUN)/drive/drive.json: study.py $(ROOT)/pelac/sizing.py $(ROOT)/design/primitives/switched_array.spice
	$(PY) study.py drive

$(RUN)/vb_binary/vb.json: study.py binary_array.spice
	$(PY) study.py vb binary

$(RUN)/vb_unary_vb/vb.json: study.py $(ROOT)/design/primitives/switched_array.spice
	$(PY) study.py vb unary_vb

# a target matches the rule of its longest cure name, whose stem is the shortest
define cure_rules
$(RUN)/ramp_$(1)_%/ramp.json: $(2)
	$(PY) study.py ramp $(1) $$*

$(RUN)/quasi_$(1)_%/quasi.json: $(RUN)/ramp_$(1)_%/ramp.json
	$(PY) study.py quasi $(1) $$*

$(RUN)/tank_$(1)_%/tank.json: $(RUN)/drive/drive.json $(2)
	$(PY) study.py tank $(1) $$(subst _, ,$$*)
endef

$(eval $(call cure_rules,unary,$(ROOT)/design/primitives/switched_array.spice))
$(eval $(call cure_rules,binary,$(RUN)/vb_binary/vb.json))
$(eval $(call cure_rules,unary_vb,$(RUN)/vb_unary_vb/vb.json))
