# kahu-charge

kahu-charge is a low-noise charge-sensitive amplifier for a mixed-signal microcontroller on SKY130. A charge pulse from a 10 pF photodiode or piezo sensor becomes a positive step of 5 mV/fC on a 0.3 V baseline, from 1.62 to 1.98 V and 0 to 70 °C. The feedback resistor is a subthreshold NMOS (Mf) whose gate comes from a diode-connected replica ten times wider, fed 10 nA with its source on VREF, so Mf saturates at Isat = 1 nA whatever its threshold. Mf and each of the ten replica legs are the same stack of four 1/4 units, and the 10 nA comes from the 10 µA reference through three 10:1 steps of equal unit devices. A charge-injection test mode, stepped by a small SystemVerilog sequencer, lets the production tester check every die through the analog test bus.

```
 VTEST TEST_EN INJ[2:0]              TRIM[2:0]  RST
   |      |      |                       |       |
 +-------------------+     +--------------------------------+
 | kahu_inject       |     | kahu_cf  16 + 1/2/4 MIM units  |
 | 7 x 10 fF MIM     |     | kahu_cfswitch  trim plates to  |
 | plate drivers     |     |   OUT or VREF, RST via 1 Mohm  |
 +---------+---------+     +--------------------------------+
           |   +-------------[kahu_feedback  Mf, replica x10]---+
 sensor    |   |                                                |
 10 pF  ---+---+ IN                                             |
               |   +-------------+  +-------------+  +---------------+  OUT  +--------------+
               +---| kahu_stage1 |--| kahu_stage2 |--| kahu_follower |---+---| kahu_testbus |-- ATB
 VREF -------------| folded      |  | CS, Miller  |  | lvt, own well |   |   | T-gate       |
                   | cascode     |  +-------------+  +---------------+  1 pF +--------------+
                   +-------------+                                             ATB_EN
 IBIAS, RST --[kahu_bias] mirrors, tracking cascode lines, filtered lines, 10 nA replica feed
```

The sensor pulls charge out of IN, stage 2 inverts and the follower does not, so OUT steps up by Q/Cf. Cf is built from the 10 fF injection unit, 16 units for the main plate and 1, 2 and 4 for the trim bits, and the tester picks the TRIM code nearest to 5 mV/fC (code 4 at typical, 20 units). An injected code n therefore steps OUT by n × VTEST/(16 + TRIM) at every cap corner. The input pair sits in its own n-well on its tail, so VDD ripple does not reach IN. While RST is high, IN is tied to OUT, the bias filters are bypassed, and the replica gets an extra current until its gate is within about 60 mV of its working level, so a short reset during a test leaves OUT where it was. With RST released 20 µs after VDD is within range, the replica is still short of its working level at the release. OUT and the replica settle within 74.3 µs of the ramp's start at slow_cold in the `startup` run (a 10 µs ramp of VDD and IBIAS, RST released at 30 µs), so OUT is valid from then.

In test mode the sequencer (`rtl/kahu_seq.sv`) holds RST through `amp_reset` for 4 µs as it enters and as it leaves, steps the injection codes 1 to 7 and strobes `sample` before and after each plate edge. A Verilog-A model (`model/kahu_csa.va`) takes its parameters from block runs at each corner and runs the sequencer's own bench. The many-pulse amplitude histogram around the model does not finish on this design and stands in `signoff/pending`.

kahu_stage1, kahu_feedback and kahu_cf are drawn by `layout/kahu_core.py` (`make layout`). The picture is made by `make layout-plot`, outside CI.

![kahu_stage1, kahu_feedback and kahu_cf](doc/layout.png)

## Results

The [datasheet](doc/datasheet.md) has every row with its figure at typical, its worst figure and its netlist, the main curves, the product data and the limits met in the field. The main rows, from the clean-clone CI run named below, with kahu_stage1, kahu_feedback and kahu_cf simulated from their extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads, so signoff marks them "on the schematic". Each row's worst corner is given by itself.

| Row | Limit | typical | Worst | Where |
|---|---|---|---|---|
| Peak charge gain after trim | 4.5 to 5.5 mV/fC | 4.92 | 5.23 | slow_hot_passives_low |
| Nonlinearity, 10 to 60 fC | ≤ 0.5 % | 0.0045 | 0.0093 | fast_hot |
| Rise time 10-90 % | ≤ 250 ns | 90.9 | 135.4 | fast_hot |
| Overshoot, signed | ≤ 5 % | −0.052 | −0.047 | fast_cold |
| Baseline shift, 300 pA | ≤ 40 mV | 10.9 | 12.6 | slow_hot |
| ENC, 10 pF, 1 µs CR-RC | ≤ 450 e | 269 | 324 | fast_hot |
| Injection error, codes 1 to 7, six corners | ≤ 3 % | 0.082 | 0.149 | slow_hot |
| Injection error, 8 mismatch samples | ≤ 3 % | | 0.319 | typical, sample 8 |
| Quiescent power at IBIAS 10.5 µA | ≤ 3.5 mW | 3.36 | | typical only; 3.20 at 10 µA, 3.71 at 10.5 µA and 1.98 V |
| Whole circuit through the test sequence | ≤ 3 % | 0.16 | 0.20 | slow_hot_passives_low |
| Phase margin, RST low, 0 and 10 pF, bus off and on | ≥ 55° | 81.6 | 66.0 | slow_hot_passives_low, 0 pF, bus on |
| Phase margin, RST high (project) | ≥ 55° | 76.6 | 66.5 | fast_hot, 10 pF |
| Start-up | ≤ 500 µs | 60.1 | 74.3 | slow_cold |
| Isat from the decay (project) | 0.8 to 1.2 nA | 0.968 | 0.932 | slow_cold |
| Isat at IBIAS 9.5 and 10.5 µA (project `isat_ibias`) | 0.8 to 1.2 nA | | 0.874 and 1.055 | slow_hot at 9.5 µA, fast_hot at 10.5 µA |
| ENC at every corner (project `enc_corners`) | ≤ 350 e | 269 | 324 | fast_hot |
| Rise time at every corner (project `rise_corners`) | ≤ 150 ns | 90.9 | 135.4 | fast_hot |
| Model against transistors, charge gain | ≤ 3 % | 0.20 | 0.46 | fast_cold |
| Sequencer bench, reset test, flow violations | 0 | 0, 0, 0 | | |
| Sequencer slack, slow and fast corners | ≥ 0 ns | 0.430 and 0.115 | | |
| ENC at typical (stretch) | ≤ 300 e | 269, met | | |
| Rise time (stretch) | ≤ 150 ns | 90.9 | 135.4, met | fast_hot |

The cell rows run at five corners (the specification's; the sixth corner belongs to the main configuration only): the first stage's input noise at 160 kHz reads 3.62 nV/√Hz at typical and 4.36 at fast_hot (limit 5.5), Mf's current 0.983 to 0.989 nA (0.9 to 1.1), and kahu_cf's error against the MIM law 0.97 to 1.45 % (2 %). Every binding row is met at all six corners, and both stretch rows are met. Overshoot is read on OUT with the charge that Mf removed added back, as a signed figure; the small negative values mean that the corrected response at 3 µs after the pulse stands a little above its early peak, with no overshoot. The phase margin is read at the 0 dB crossings and reads 0 if the phase passes −180 degrees anywhere the loop gain is above 0 dB. The main configuration has the five corners of the specification and a sixth, `slow_hot_passives_low` (ss, 1.62 V, 70 °C, low resistors and capacitors), a crossing kept as a corner (`doc/crossings.md`).

What sign-off does not run, written down: antenna rules are not run on the drawn cells; density rules run only on cells that ask for them, and none does; extraction for sign-off is capacitance only. The wires' resistance of kahu_stage1 is extracted once outside CI by `make rc-check`, recorded in `doc/crossings.md`: the gate nets' series resistance is 12.3 Ω on INP and 12.4 Ω on INN, the first stage's input noise 3.56 to 4.39 nV/√Hz over its five corners, and ENC with that netlist 280 e at typical and 327 e at fast_hot.

The planted faults are caught: the Miller capacitor taken from OUT fails `phase_margin`, the replica drawn and netlisted with one leg fails `feedback_isat` of kahu_feedback (and moves the model's Isat tenfold, see the datasheet), the input pair's well tap drawn to VDD fails `lvs` of kahu_stage1, and the sequencer skipping the last pulse of each code fails `sequencer_bench`.

These figures come from one run of `.ci/run` in a clean clone with an empty HOME, on commit fb18142 of 24 December 2026, the last commit that reaches code. It exited 0, pytest passed 658 tests, and every configuration printed SIGNOFF PASS. `signoff run` took 1764 s on 8 cores for all four configurations (the main configuration's rows 1344 s and its two faults 383 s), and the whole `.ci/run` 1833 s, while other simulations of the datasheet and the resistance check ran on the same machine at the lowest priority. A second clean-clone run on commit ce45ed5 (the same code, with only documents, the datasheet plot script and the resistance check's configuration changed), with nothing else running, exited 0 with SIGNOFF PASS on all four configurations and 658 tests passed: `signoff run` took 1506 s (rows 1092 s, faults 384 s) and the whole `.ci/run` 1559 s, under 30 minutes on 8 cores. Benches run side by side, so a run's own time depends on the load. At typical, single runs took from 5 s (`supply`) and 9 s (`noise`) to 173 s (`startup`), 206 s (`linearity`) and 436 s (`whole`). CI prints each run's time after `signoff run` (`python3 -m kahu.bench_times`).

## Commands

    make typical    # simulates the amplifier at typical and prints its figures
    make test       # builds the sequencer, the model and the drawn cells and runs the unit tests

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is what CI does after the unit tests (`.ci/run`). Outside CI, `make flow` runs the sequencer through the stock OpenROAD flow, `make crossings` runs the shortest benches at the crossings of `doc/crossings.md`, `make rc-check` runs kahu_stage1 extracted with wire resistance (`doc/crossings.md`), `make histogram` starts the many-pulse histogram and `make datasheet` makes every run and plot of the datasheet (matplotlib is needed for the plots only).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench at every corner and holds each figure to the locked rows in `signoff/kahu.limits.toml`, copied unchanged from the specification's lock. Each drawn cell has its own configuration of kind analog (`signoff/kahu_stage1.toml`, `kahu_feedback.toml`, `kahu_cf.toml`), where signoff also runs DRC, LVS and extraction and holds the cell's own locked row. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Sequencer flow

The `flow` bench runs kahu_seq through the stock OpenROAD flow for sky130hd with a 20 ns clock on `clk`, in `build/flow` on two cores (`flow/config.mk`, `flow/kahu_seq.sdc`). The flow repairs at two corners, ss at 1.60 V and 100 °C and ff at 1.95 V and −40 °C, with a hold margin of 0.1 ns. The script then times the routed block in OpenSTA once for each corner, with that corner's Liberty and the committed SDC and its 5 % derates. Both corners use the flow's one extraction, so the wires are at nominal RC in each. `violations` adds the detailed router's DRC errors, its antenna violations and the flow's KLayout DRC count on the final GDS. A failed step or a missing or unreadable report gives no figure and exit 1.

| Figure | Limit | Run under signoff |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ns (hold) | ≥ 0 | 0.430 |
| slack_fast_ns (hold) | ≥ 0 | 0.115 |
| setup slack, slow and fast | | 12.84 and 14.86 ns |
| die, core and cell area | | 6,593, 5,991 and 2,267 µm² |
| utilisation | | 37.8 % |

`make flow` gives the same figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, and `kahu_csa.spice`, which wires them with the estimated wire loads between blocks |
| `layout/` | the gdstk script that draws kahu_stage1, kahu_feedback and kahu_cf, and the script for their picture |
| `benches/` | ngspice decks, one a row group, the shared bench environment, the post scripts that compute each deck's figures, and the sequencer's reset testbench |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `model/` | the Verilog-A model of the amplifier |
| `flow/` | the sequencer's OpenROAD configuration and SDC, the script that runs the flow, and the per-corner timing script |
| `kahu/` | Python: every figure the benches compute (ENC, loop margins, pulse, linearity, injection, start-up and the rest), the headroom, model, sequencer and flow benches, the model fit, the field-limit runs, the histogram, the datasheet plots and bench run times |
| `crossings/` | configurations and the make target for the crossing runs, kept outside `signoff/` |
| `rccheck/` | configurations and the make target of the resistance check, kept outside `signoff/` |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the crossing runs, the design failures met so far and the layout picture |
