# kahu_stage1 extracted with resistance as well as capacitance, outside CI.
# Sign-off extracts capacitance only; this run records what the wires' resistance
# adds: stage-1 noise at the five corners, the gate nets' series resistance, and
# the amplifier's ENC at typical and fast_hot with that netlist in the core.

RC_JOBS ?= 5

rc-check: build
	@rm -rf build/rccheck
	@mkdir -p build/rccheck
	@status=0; \
	echo "started $$(date)" > build/rccheck/rccheck.log; \
	$(SIGNOFF) sim rccheck/kahu_stage1_rc.toml stage1 -j $(RC_JOBS) --out build/rccheck/stage1 \
	  >> build/rccheck/rccheck.log 2>&1 || status=1; \
	$(PYTHON) -m kahu.gate_resistance build/rccheck/stage1/netlists/kahu_stage1.spice INP INN \
	  >> build/rccheck/rccheck.log 2>&1 || status=1; \
	$(SIGNOFF) sim rccheck/kahu_rc.toml noise --corner typical,fast_hot -j 2 --out build/rccheck/noise \
	  >> build/rccheck/rccheck.log 2>&1 || status=1; \
	echo "finished $$(date)" >> build/rccheck/rccheck.log; \
	grep -E "^(stage1|noise) |^row |^gate resistance|gate_resistance:|Error|error" build/rccheck/rccheck.log; \
	echo "rc-check: the whole log is build/rccheck/rccheck.log"; \
	if [ $$status -ne 0 ]; then echo "rc-check: FAILED"; exit 1; fi
