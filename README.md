# kahu-charge

kahu-charge is a low-noise charge-sensitive amplifier for a mixed-signal microcontroller on SKY130. A charge pulse from a 10 pF photodiode or piezo sensor becomes a positive step of 5 mV/fC on a 0.3 V baseline, from 1.62 to 1.98 V and 0 to 70 °C. The feedback resistor is a subthreshold NMOS (Mf) whose gate comes from a diode-connected replica ten times wider, fed 10 nA with its source on VREF, so Mf saturates at Isat = 1 nA whatever its threshold. Mf and each of the ten replica legs are the same stack of four 1/4 units, and the 10 nA comes from the 10 µA reference through three 10:1 steps of equal unit devices. A charge-injection test mode, stepped by a small SystemVerilog sequencer, lets the production tester check every die through the analog test bus.

```
 VTEST TEST_EN INJ[2:0]              TRIM[2:0]  RST
   |      |      |                       |       |
 +-------------------+     +--------------------------------+
 | kahu_inject       |     | kahu_cf  160 fF + 10/20/40 fF  |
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

The sensor pulls charge out of IN, stage 2 inverts and the follower does not, so OUT steps up by Q/Cf. Cf is a 160 fF MIM plate plus three trim units, and the tester picks the TRIM code nearest to 5 mV/fC (code 4 at typical, 200 fF). The input pair sits in its own n-well on its tail, so VDD ripple does not reach IN. While RST is high the bias filters are bypassed and the replica gets an extra 100 nA, so the amplifier is biased by the end of the power-on reset.

kahu_stage1, kahu_feedback and kahu_cf are drawn by `layout/kahu_core.py` (`make layout`). The picture is made by `make layout-plot`, outside CI.

![kahu_stage1, kahu_feedback and kahu_cf](doc/layout.png)

## Results

The figures below come from one run of `.ci/run` in a clean clone with an empty HOME, on the committed design, which ran `signoff run` on every configuration in `signoff/`. In `signoff/kahu.toml`, kahu_stage1, kahu_feedback and kahu_cf are simulated from their extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads, so signoff marks these rows "on the schematic". The main configuration has the five corners of the specification and a sixth, `slow_hot_passives_low` (ss, 1.62 V, 70 °C, low resistors and capacitors), a crossing kept as a corner (`doc/crossings.md`).

| Row | Limit | typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Peak charge gain after trim | 4.5 to 5.5 mV/fC | 4.96 | 5.11 | slow_hot | extracted core |
| Nonlinearity, 10 to 60 fC | ≤ 0.5 % | 0.013 | 0.025 | slow_hot | extracted core |
| Rise time 10-90 % | ≤ 250 ns | 135 | 172 | fast_hot | extracted core |
| Overshoot | ≤ 5 % | 0 | 0 | every corner | extracted core |
| Baseline shift, 300 pA | ≤ 40 mV | 10.9 | 12.6 | slow_hot | extracted core |
| Gain change, 300 pA | ≤ 5 % | 0.061 | 0.12 | fast_hot | extracted core |
| ENC, 10 pF, 1 us CR-RC | ≤ 450 e | 312 | 376 | fast_hot | extracted core |
| Injection error, codes 1 to 7 | ≤ 3 % | 0.22 | 0.36 | slow_hot | extracted core |
| Injection error, 8 mismatch samples | ≤ 3 % | | 0.61 | typical, sample 1 | extracted core |
| Quiescent power | ≤ 3.5 mW | 2.58 | | | extracted core |
| Whole circuit through the test sequence | ≤ 3 % | 0.13 | 0.19 | slow_hot_passives_low | extracted core |
| Phase margin, 0 and 10 pF, bus off and on | ≥ 55° | 82.3 | 64.1 | slow_hot_passives_low, 0 pF, bus on | extracted core |
| Phase margin with RST high (project row) | ≥ 55° | 70.3 | 60.5 | fast_hot, 10 pF | extracted core |
| Start-up to settled output and replica | ≤ 500 us | 38.4 | 47.6 | slow_cold | extracted core |
| VDD-to-OUT gain, 10 kHz to 1 MHz (project row) | ≤ 0.1 V/V | 0.047 | 0.090 | slow_hot_passives_low | extracted core |
| Saturation margin, idle and at 60 fC (project row) | ≥ 50 mV | 121 | 70 | fast_hot | extracted core |
| Isat from the pulse decay (project row) | 0.8 to 1.2 nA | 0.97 | 1.09 | fast_hot | extracted core |
| Isat, 8 mismatch samples (project row) | 0.8 to 1.2 nA | | 0.85 | typical, sample 5 | extracted core |
| ENC at typical (stretch) | ≤ 300 e | 312, missed | | | extracted core |
| Rise time (stretch) | ≤ 150 ns | 135 | 172, missed | fast_hot | extracted core |
| First-stage input noise at 160 kHz (kahu_stage1) | ≤ 5.5 nV/√Hz | 4.48 | 5.23 | fast_hot | extracted cell |
| Mf current with 10 nA in (kahu_feedback) | 0.9 to 1.1 nA | 0.986 | 0.983 to 0.989 | every corner | extracted cell |
| IN-to-OUT capacitance against the MIM law (kahu_cf) | ≤ 2 % | 0.69 | 0.81 | fast_cold, fast_hot | extracted cell |

The three drawn cells are DRC clean in KLayout and Magic and match their schematics in LVS. Their areas are 21,023 µm² (kahu_stage1), 650 µm² (kahu_feedback) and 212 µm² (kahu_cf). Overshoot is printed as 0 when the peak lies below the line fitted to the 1 to 3 us tail, which it does at every corner. Headroom counts every device of the bias, both stages and the follower except the MOS capacitors, devices off at idle and at the peak (the reset bypass switches), and the top device of the PMOS cascode line, which sits at the edge of triode by design.

The trim code that the calibration pulse picks, and the gain at that code:

| Corner | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_hot_passives_low |
|---|---|---|---|---|---|---|
| Trim code | 4 | 1 | 1 | 7 | 7 | 7 |
| Gain, mV/fC | 4.96 | 5.11 | 5.11 | 4.99 | 4.98 | 4.99 |

The planted faults are caught: the Miller capacitor taken from OUT fails `phase_margin`, the replica drawn and netlisted with one leg fails `feedback_isat` of kahu_feedback, and the input pair's well tap drawn to VDD fails `lvs` of kahu_stage1. The Verilog-A model, the sequencer's `amp_reset`, its bench and reset test, the logic fault, the tests of the measurement code inside the decks and the datasheet are not built yet. They stand in `signoff/pending`, which CI prints.

In the latest such run, which gave the same figures, `signoff run` took 1010 s on 8 cores for all four configurations, of which the main configuration's rows took 667 s and its fault 312 s. Benches run side by side, so a run's own time depends on the load. At typical, single runs took from 2 s (`supply`) and 6 s (`noise`) to 95 s (`startup`), 131 s (`linearity`) and 189 s (`whole`). CI prints each run's time after `signoff run` (`python3 -m kahu.bench_times`).

## Commands

    make typical    # simulates the amplifier at typical and prints its figures
    make test       # builds the sequencer and the drawn cells and runs the unit tests
    make flow       # runs the sequencer through the stock OpenROAD flow and prints its figures

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is what CI does after the unit tests (`.ci/run`). `make crossings` runs the shortest benches at the crossings of `doc/crossings.md`, outside CI.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench at every corner and holds each figure to the locked rows in `signoff/kahu.limits.toml`, copied unchanged from the specification's lock. Each drawn cell has its own configuration of kind analog (`signoff/kahu_stage1.toml`, `kahu_feedback.toml`, `kahu_cf.toml`), where signoff also runs DRC, LVS and extraction and holds the cell's own locked row. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Sequencer flow

The `flow` bench runs kahu_seq through the stock OpenROAD flow for sky130hd with a 20 ns clock on `clk`, in `build/flow` on two cores (`flow/config.mk`, `flow/kahu_seq.sdc`). The flow repairs at two corners, ss at 1.60 V and 100 °C and ff at 1.95 V and −40 °C, with a hold margin of 0.1 ns. The script then times the routed block in OpenSTA once for each corner, with that corner's Liberty and the committed SDC and its 5 % derates. Both corners use the flow's one extraction, so the wires are at nominal RC in each. `violations` adds the detailed router's DRC errors, its antenna violations and the flow's KLayout DRC count on the final GDS. A failed step or a missing or unreadable report gives no figure and exit 1.

| Figure | Limit | Run under signoff |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ns (hold) | ≥ 0 | 0.336 |
| slack_fast_ns (hold) | ≥ 0 | 0.136 |
| setup slack, slow and fast | | 12.45 and 14.82 ns |
| die, core and cell area | | 5,442, 4,848 and 1,822 µm² |
| utilisation | | 37.6 % |

Runs took 90 to 110 s on two cores, and `make flow` gives the same figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, and `kahu_csa.spice`, which wires them with the estimated wire loads between blocks |
| `layout/` | the gdstk script that draws kahu_stage1, kahu_feedback and kahu_cf, and the script for their picture |
| `benches/` | ngspice decks, one a row group, the shared bench environment and the ENC post script |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD configuration and SDC, the script that runs the flow, and the per-corner timing script |
| `kahu/` | Python: ENC from the noise spectrum and the complex transfer, the headroom bench, the flow bench, bench run times |
| `crossings/` | configurations and the make target for the crossing runs, kept outside `signoff/` |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the design review table, the crossing runs, the design failures met so far and the layout picture |
