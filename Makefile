# kahu-charge build, simulation and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
AMPLIFIER_BENCHES := pulse linearity leak noise power loop supply headroom startup

.PHONY: all build typical flow test signoff clean crossings rc-check

all: build

include rtl/rtl.mk
include layout/layout.mk
include crossings/crossings.mk
include rccheck/rccheck.mk
include model/model.mk
include doc/datasheet.mk

build: cosim model layout

# the amplifier's benches at the typical corner, figures only
typical: build
	@for bench in $(AMPLIFIER_BENCHES); do \
	  $(SIGNOFF) sim signoff/kahu.toml $$bench --corner typical | grep -E "^$$bench " || exit 1; \
	done

# the sequencer through the stock OpenROAD flow, as the flow bench runs it
flow:
	$(PYTHON) flow/run.py

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
