# Sequencer builds for ngspice d_cosim, run from the project root

IVERILOG ?= iverilog

COSIM_VVP := build/kahu_seq_cosim.vvp
PRODUCT_VVP := build/kahu_seq_product.vvp
PRODUCT_DEFAULTS := -Pkahu_seq_cosim.DIVIDE=50 -Pkahu_seq_cosim.PEAK=23 -Pkahu_seq_cosim.PULSES=4 -Pkahu_seq_cosim.CLEAR=4

.PHONY: cosim
cosim: $(COSIM_VVP) $(PRODUCT_VVP)

# the whole-circuit bench's schedule, 10 MHz clock
$(COSIM_VVP): rtl/kahu_seq_cosim.sv rtl/kahu_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s kahu_seq_cosim -o $@ $^

# product defaults at 50 MHz, for the sequencer's own bench
$(PRODUCT_VVP): rtl/kahu_seq_cosim.sv rtl/kahu_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s kahu_seq_cosim $(PRODUCT_DEFAULTS) -o $@ $^
