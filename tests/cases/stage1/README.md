# First-stage noise bench inputs

These netlists stand in for the amplifier around the drawn `kahu_stage1` when `tests/test_stage1_bench.py` runs the control block of `benches/stage1.sp` in plain ngspice. Each one drives `inp` from the source `VSIG` through a capacitor, with a resistor from `inp` to the 0.3 V reference and an ideal amplifier to `out`. The test sets the resistor, the capacitor and the gain with `.param` lines.

The resistor's noise reaches `out` through the same amplifier as the signal, but the capacitor passes the signal only above its corner 1/(2πRC). Referred to the source, the density is therefore sqrt(4kTR) / (2πfRC), which is sqrt(4kTR) when the corner sits at 160 kHz. A bench that read another frequency or dropped a factor of two would miss it.

| File | Contents | Expected |
|---|---|---|
| `resistor_noise.spice` | the circuit above | sqrt(4kTR) / (2πfRC) at 160 kHz |
| `missing_source.spice` | the source renamed, so `noise` has no input | run fails |
| `dead_output.spice` | `out` held by a DC source, so no signal reaches it | run fails |
| `railed_output.spice` | `out` at 1.8 V, as from a loop that did not settle | run fails |
