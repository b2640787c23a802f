# Shortest benches at the crossing corners, outside CI

CROSSING_CORNERS := slow_cold_nominal_passives fast_hot_low_supply slow_hot_passives_low fast_cold_passives_high
CROSSING_JOBS ?= 4

# configuration and bench pairs, longest first so that the four slots stay full
CROSSING_BENCHES := \
  kahu:loop kahu:startup kahu:pulse kahu:inject kahu:headroom kahu:supply \
  kahu_feedback:feedback kahu_cf:cf

CROSSING_RUNS := $(foreach pair,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(subst :, ,$(pair)) $(corner)))
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach pair,$(CROSSING_BENCHES),build/crossings/$(subst :,.,$(pair)).$(corner).log))

# Every run goes ahead when one fails, so the log holds every case. The target
# fails at the end if any run gave no figure. A missed row is listed, not fatal.
crossings: build
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@echo "started $$(date)" > build/crossings/times
	@printf '%s %s %s\n' $(CROSSING_RUNS) \
	  | SIGNOFF="$(SIGNOFF)" xargs -P $(CROSSING_JOBS) -L 1 sh crossings/run.sh; \
	status=$$?; \
	echo "finished $$(date)" >> build/crossings/times; \
	cat build/crossings/times $(CROSSING_LOGS) > build/crossings/crossings.log; \
	echo "crossings: logs in build/crossings, all of them in build/crossings/crossings.log"; \
	echo "crossings: rows missed"; \
	grep '^row .*missed' $(CROSSING_LOGS) || echo "  none"; \
	echo "crossings: runs without a figure"; \
	grep -l '^FAILED: no figure' $(CROSSING_LOGS) || echo "  none"; \
	if [ $$status -ne 0 ]; then echo "crossings: FAILED, see the runs above"; exit 1; fi
