ROOT := $(abspath ../..)
RUN := $(ROOT)/build/review2
DECKS := vref_polarity msb_step output_polarity
export PDK := ihp-sg13g2

.PHONY: all $(DECKS)

all: $(DECKS)

# ngspice reads the kit's .spiceinit from the folder it runs in
$(RUN)/.spiceinit:
	mkdir -p $(RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $@

msb_step.sp: make_msb.py
	python3 make_msb.py

$(DECKS): %: %.sp $(RUN)/.spiceinit
	cd $(RUN) && ngspice -b $(CURDIR)/$< > $@.log 2>&1
	grep -E '^[a-z_0-9]+ += ' $(RUN)/$@.log
