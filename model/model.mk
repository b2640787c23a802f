# Behavioural model, compiled for ngspice's OSDI interface

OPENVAF ?= openvaf

.PHONY: model
model: build/kahu_csa.osdi

build/kahu_csa.osdi: model/kahu_csa.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@
