# Datasheet runs and plots, outside CI. Each run leaves its folder under
# build/datasheet, and the plot script fails if one is missing.

DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot

.PHONY: datasheet datasheet-runs datasheet-plots histogram

# many pulses through the sequencer and the model, seeded noise sized from the noise bench
histogram: build
	$(SIGNOFF) sim doc/datasheet.toml histogram --corner typical --out $(DATASHEET_RUNS)/histogram -j 1

# The noise sweep runs past 10 pF, where the ENC row is not meant to hold, so
# its missed row is not a failure of the target.
datasheet-runs: build histogram
	$(SIGNOFF) sim signoff/kahu.toml pulse --corner $(DATASHEET_CORNERS) --samples 0 --out $(DATASHEET_RUNS)/pulse -j 5
	-$(SIGNOFF) sim signoff/kahu.toml noise --corner typical --at cdet=0,5p,10p,15p,20p --out $(DATASHEET_RUNS)/noise_cdet -j 5
	$(SIGNOFF) sim signoff/kahu.toml loop --corner typical --at cdet=0,10p --out $(DATASHEET_RUNS)/loop -j 4
	$(SIGNOFF) sim signoff/kahu.toml inject --corner typical --samples 0 --out $(DATASHEET_RUNS)/inject -j 1
	$(SIGNOFF) sim doc/datasheet.toml field --corner typical --out $(DATASHEET_RUNS)/field -j 3

datasheet-plots:
	$(PYTHON) -m kahu.plots $(DATASHEET_RUNS) doc/plots

datasheet: datasheet-runs datasheet-plots
