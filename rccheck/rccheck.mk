# kahu_stage1 extracted with resistance as well as capacitance, outside CI.
# Sign-off extracts capacitance only; this run records what the wires' resistance
# adds: stage-1 noise at the five corners, the gate nets' series resistance, and
# the amplifier's ENC at typical and fast_hot with that netlist in the core.
# The two simulations run side by side, each into its own log.

RC_JOBS ?= 5

rc-check: build
	@rm -rf build/rccheck
	@mkdir -p build/rccheck
	@echo "started $$(date)" > build/rccheck/times
	@( $(SIGNOFF) sim rccheck/kahu_stage1_rc.toml stage1 -j $(RC_JOBS) --out build/rccheck/stage1 \
	  > build/rccheck/stage1.log 2>&1; echo "exit status $$?" >> build/rccheck/stage1.log ) & \
	( $(SIGNOFF) sim rccheck/kahu_rc.toml noise --corner typical,fast_hot -j 2 --out build/rccheck/noise \
	  > build/rccheck/noise.log 2>&1; echo "exit status $$?" >> build/rccheck/noise.log ) & \
	wait
	@status=0; \
	grep -q "^exit status 0$$" build/rccheck/stage1.log || status=1; \
	grep -q "^exit status 0$$" build/rccheck/noise.log || status=1; \
	$(PYTHON) -m kahu.gate_resistance build/rccheck/stage1/netlists/kahu_stage1.spice INP INN \
	  > build/rccheck/gate_resistance.log 2>&1 || status=1; \
	echo "finished $$(date)" >> build/rccheck/times; \
	cat build/rccheck/times build/rccheck/stage1.log build/rccheck/noise.log build/rccheck/gate_resistance.log \
	  > build/rccheck/rccheck.log; \
	grep -E "^(stage1|noise) |^row |^gate resistance|gate_resistance:|^exit status" build/rccheck/rccheck.log; \
	echo "rc-check: the whole log is build/rccheck/rccheck.log"; \
	if [ $$status -ne 0 ]; then echo "rc-check: FAILED"; exit 1; fi
