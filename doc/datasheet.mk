# Datasheet runs and plots, outside CI. Each run leaves its folder under
# build/datasheet with a run.txt naming its commit, target and netlist, and the
# plot script fails if a folder or its run.txt is missing.

DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 4
DATASHEET_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot,slow_hot_passives_low
EXTRACTED := extracted core
# what a run never reads, left out of the stamp's check for local changes
DOCUMENTS := ':(exclude)*.md' ':(exclude)doc/plots' ':(exclude)doc/*.png'
# commas inside a $(call) argument must come from a variable
NOISE_SENSORS := cdet=0,5p,10p,15p,20p
BUS_STATES := atb=0,1
DATASHEET_TARGETS := histogram datasheet-pulse datasheet-noise datasheet-loop datasheet-inject \
  datasheet-startup datasheet-supply datasheet-field datasheet-recovery datasheet-pins

.PHONY: datasheet datasheet-runs datasheet-plots $(DATASHEET_TARGETS)

# One run: $(1) folder, $(2) netlist, $(3) command. The stamp is taken before
# the run, because signoff empties the folder, and moved in once it is done.
define run
@mkdir -p $(DATASHEET_RUNS)/stamps
@printf 'commit %s\ntarget %s\nnetlist %s\n' \
  "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . $(DOCUMENTS) || echo ' with uncommitted changes')" \
  "$@" "$(2)" > $(DATASHEET_RUNS)/stamps/$(1).txt
$(3)
@mv $(DATASHEET_RUNS)/stamps/$(1).txt $(DATASHEET_RUNS)/$(1)/run.txt
endef

# many pulses through the sequencer and the model, seeded noise sized from the noise bench
histogram: build
	$(call run,histogram,model and sequencer,$(SIGNOFF) sim doc/datasheet.toml histogram --corner typical --out $(DATASHEET_RUNS)/histogram -j 1)

datasheet-pulse: build
	$(call run,pulse,$(EXTRACTED),$(SIGNOFF) sim signoff/kahu.toml pulse --corner $(DATASHEET_CORNERS) --samples 0 --out $(DATASHEET_RUNS)/pulse -j $(DATASHEET_JOBS))

# The noise sweep runs past 10 pF, where the ENC row is not meant to hold, so
# its missed row is not a failure of the target.
datasheet-noise: build
	$(call run,noise_cdet,$(EXTRACTED),-$(SIGNOFF) sim signoff/kahu.toml noise --corner $(DATASHEET_CORNERS) --at $(NOISE_SENSORS) --out $(DATASHEET_RUNS)/noise_cdet -j $(DATASHEET_JOBS))

# The bench runs every condition of both phase-margin rows, RST low and high,
# and --at adds the test bus to the RST-high row, so the plot can pick the
# worst of each.
datasheet-loop: build
	$(call run,loop,$(EXTRACTED),$(SIGNOFF) sim signoff/kahu.toml loop --corner $(DATASHEET_CORNERS) --at $(BUS_STATES) --out $(DATASHEET_RUNS)/loop -j $(DATASHEET_JOBS))

datasheet-inject: build
	$(call run,inject,$(EXTRACTED),$(SIGNOFF) sim signoff/kahu.toml inject --corner typical --samples 0 --out $(DATASHEET_RUNS)/inject -j 1)

datasheet-startup: build
	$(call run,startup,$(EXTRACTED),$(SIGNOFF) sim signoff/kahu.toml startup --corner typical --out $(DATASHEET_RUNS)/startup -j 1)

datasheet-supply: build
	$(call run,supply,$(EXTRACTED),$(SIGNOFF) sim signoff/kahu.toml supply --corner $(DATASHEET_CORNERS) --out $(DATASHEET_RUNS)/supply -j $(DATASHEET_JOBS))

# leakage, pulse rate, overload and the decay ramp, at typical
datasheet-field: build
	$(call run,field,$(EXTRACTED),$(SIGNOFF) sim doc/datasheet.toml field --corner typical --out $(DATASHEET_RUNS)/field -j 1)

# recovery after a clipped pulse train, at every corner
datasheet-recovery: build
	$(call run,recovery,$(EXTRACTED),$(SIGNOFF) sim doc/datasheet.toml recovery --corner $(DATASHEET_CORNERS) --out $(DATASHEET_RUNS)/recovery -j $(DATASHEET_JOBS))

# pin data: input capacitance, IBIAS compliance, RST width, INJ edges, test bus
datasheet-pins: build
	$(call run,pins,$(EXTRACTED),$(SIGNOFF) sim doc/datasheet.toml pins --corner $(DATASHEET_CORNERS) --out $(DATASHEET_RUNS)/pins -j $(DATASHEET_JOBS))

datasheet-runs: $(DATASHEET_TARGETS)

datasheet-plots:
	$(PYTHON) -m kahu.plots $(DATASHEET_RUNS) doc/plots

datasheet: datasheet-runs datasheet-plots layout-plot
