# kahu-charge charge-sensitive front end

kahu-charge turns a charge pulse from a 10 pF photodiode or piezo sensor into a positive step of 5 mV/fC on a 0.3 V baseline. It is an IP block for a mixed-signal microcontroller on SKY130 and runs from 1.62 to 1.98 V between 0 and 70 °C. Its feedback resistor is a subthreshold NMOS (Mf) biased by a replica ten times wider that carries 10 nA with its source on VREF, so Mf saturates at Isat = 1 nA whatever its threshold. Small signals see Ut/Isat (26 MΩ at 27 °C, a 5 µs decay), and large pulses decay as a ramp of Isat/Cf. A charge-injection test mode, stepped by a SystemVerilog sequencer, lets a production tester check the gain of every die.

Features:

- charge gain 5 mV/fC after a 3-bit trim of the feedback capacitor, ENC of 312 e rms at 10 pF with a 1 µs CR-RC shaper;
- rise time of 135 ns at typical, with no overshoot;
- baseline shift of −Ut ln(1 − I/Isat) under sensor leakage I;
- seven injection codes of 10 fF units switched from VTEST, read through the analog test bus;
- a Verilog-A model that takes its parameters from block simulations at the same corner.

Every figure below names the run that made it and the netlist it came from. The "extracted core" is kahu_stage1, kahu_feedback and kahu_cf simulated from their extracted layout (capacitance only), with every other block from its schematic with junction areas and estimated wire loads. An "extracted cell" is one drawn cell alone, "model" is the Verilog-A model, and the sequencer figures come from its RTL in Icarus or from its routed layout.

## Block diagram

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

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | VSS is the substrate |
| IN | analog | VREF | sensor input |
| VREF | analog in | 0.3 V | reference, replica source and sensor return |
| OUT | analog out | 0.3 to 0.7 V | output, for a next stage of 1 pF |
| IBIAS | bias | 10 µA | reference current drawn out of the pin |
| VTEST | analog in | 0.85 V | injection level |
| TEST_EN | digital | VDD | high: injection plates idle at VTEST |
| INJ[2:0] | digital | VDD | with TEST_EN high, a 1 pulls that group of 1, 2 or 4 units to VSS |
| TRIM[2:0] | digital, static | VDD | feedback capacitance, one unit a step |
| RST | digital | VDD | high: IN tied to OUT, bias filters bypassed (power-on reset, test entry and exit, overload) |
| ATB_EN | digital | VDD | connects OUT to ATB |
| ATB | analog | | analog test bus, 5 pF with its pad |

The sequencer (kahu_seq) has `clk` (up to 50 MHz), `rst_n` and `start` in, and the registered outputs `test_en`, `atb_en`, `inj[2:0]`, `amp_reset`, `sample`, `busy` and `done`. `amp_reset` drives RST, ORed with the power-on reset outside the IP.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 °C |
| Sensor | 10 pF, returned to VREF |
| VREF, VTEST | 0.3 V and 0.85 V, each behind 100 Ω |
| IBIAS | 10 µA |
| Mean input current (pulse rate times charge, plus leakage) | below Isat, see "Limits in the field" |

The corners of sign-off are typical (tt, 1.8 V, 27 °C), slow_cold and slow_hot (ss, 1.62 V, 0 and 70 °C, high resistors and capacitors), fast_cold and fast_hot (ff, 1.98 V, 0 and 70 °C, low resistors and capacitors), and slow_hot_passives_low (ss, 1.62 V, 70 °C, low resistors and capacitors), a crossing kept as a corner.

## Electrical characteristics

Every row of the specification and of the project, with its limit, its figure at typical and its worst figure over the six corners (and the eight mismatch samples where a row has them). The figures come from the clean-clone CI run named in the README, which ran `signoff run` on every configuration in `signoff/`. "Extracted core" means kahu_stage1, kahu_feedback and kahu_cf from their extracted layout and every other block from its schematic.

| Row | Limit | Typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Peak charge gain after trim, 10 pF | 4.5 to 5.5 mV/fC | 4.96 | 5.10 | slow_cold | extracted core |
| Nonlinearity, 10 to 60 fC | ≤ 0.5 % | 0.0095 | 0.016 | fast_hot | extracted core |
| Rise time 10 to 90 % | ≤ 250 ns | 135 | 172 | fast_hot | extracted core |
| Overshoot | ≤ 5 % | 0 | 0 | every corner | extracted core |
| Baseline shift with 300 pA leakage | ≤ 40 mV | 10.9 | 12.6 | slow_hot | extracted core |
| Gain change with 300 pA leakage | ≤ 5 % | 0.053 | 0.11 | fast_hot | extracted core |
| ENC, 10 pF, 1 µs CR-RC | ≤ 450 e | 312 | 374 | fast_hot | extracted core |
| Injection error, codes 1 to 7, before trim | ≤ 3 % | 0.066 | 0.11 | slow_hot | extracted core |
| Injection error, 8 mismatch samples | ≤ 3 % | | 0.55 | typical, sample 5 | extracted core |
| Quiescent power | ≤ 3.5 mW | 2.58 | | typical only | extracted core |
| Whole circuit through the test sequence | ≤ 3 % | 0.14 | 0.17 | slow_hot | extracted core, sequencer in Icarus |
| Phase margin, 0 and 10 pF, test bus off and on | ≥ 55° | 82.1 | 64.0 | slow_hot_passives_low, 0 pF, bus on | extracted core |
| Phase margin with RST high (project) | ≥ 55° | 72.8 | 64.3 | fast_hot, 10 pF | extracted core |
| Start-up to settled output and replica | ≤ 500 µs | 33.1 | 37.6 | slow_cold | extracted core |
| OUT 5 µs after `done`, from its baseline (project) | ≤ 5 mV | 0.49 | 0.76 | fast_hot | extracted core, sequencer in Icarus |
| VDD-to-OUT gain, 10 kHz to 1 MHz (project) | ≤ 0.1 V/V | 0.045 | 0.087 | slow_hot_passives_low | extracted core |
| Saturation margin, idle and at 60 fC (project) | ≥ 50 mV | 121 | 70 | fast_hot | extracted core |
| Isat from the pulse decay (project) | 0.8 to 1.2 nA | 0.967 | 0.929 to 1.017 | slow_hot, fast_hot | extracted core |
| Isat, 8 mismatch samples (project) | 0.8 to 1.2 nA | | 0.917 to 1.034 | typical | extracted core |
| Model against transistors, charge gain | ≤ 3 % | 0.028 | 0.42 | fast_hot | model against extracted core |
| Sequencer bench around the model, failures | 0 | 0 | | product defaults | model, sequencer in Icarus |
| Sequencer reset test, unknown outputs | 0 | 0 | | product defaults | RTL in Icarus |
| Sequencer routing and DRC violations | 0 | 0 | | | sky130hd layout from the stock flow |
| Sequencer worst slack, slow corner, 5 % derate | ≥ 0 ns | 0.430 (hold) | | ss, 1.60 V, 100 °C | sky130hd layout from the stock flow |
| Sequencer worst slack, fast corner, 5 % derate | ≥ 0 ns | 0.115 (hold) | | ff, 1.95 V, −40 °C | sky130hd layout from the stock flow |
| First-stage input noise at 160 kHz (kahu_stage1) | ≤ 5.5 nV/√Hz | 4.48 | 5.23 | fast_hot | extracted cell |
| Mf current with 10 nA in (kahu_feedback) | 0.9 to 1.1 nA | 0.986 | 0.983 to 0.989 | every corner | extracted cell |
| IN-to-OUT capacitance against the MIM law (kahu_cf) | ≤ 2 % | 0.69 | 0.81 | fast_cold, fast_hot | extracted cell |
| ENC at typical (stretch) | ≤ 300 e | 312, missed | | | extracted core |
| Rise time (stretch) | ≤ 150 ns | 135 | 172, missed | fast_hot | extracted core |

Overshoot reads 0 because the peak lies under the straight line fitted to the 1 to 3 µs tail at every corner (0.83 % of the step under it at typical), and the figure is clamped at 0 there. The two stretch rows are missed and gate nothing. The phase margins are read at the 0 dB crossings, and the bench would read 0 if the phase passed −180° anywhere the loop gain is above 0 dB. Below the crossover the phase dips to about −154° near 6 kHz with the sensor, where the loop gain is still 64 dB (see the loop plot). Gain margins are 16 to 45 dB.

The trim code that the calibration pulse picks is 4 at typical, 1 at the slow corners (cap high) and 7 at the fast corners and at slow_hot_passives_low (cap low).

## Typical curves

Made by one `make datasheet` run on 24 December 2026 (the runs, under `build/datasheet`) and `python3 -m kahu.plots` (the pictures), on the same design as the CI run, at typical unless a corner is named, on the extracted core. The histogram comes from the model and the sequencer.

**Pulse response at the five corners.** 30 fC on 10 pF after trim, OUT minus its baseline. The tail falls at Isat/Cf, about 5 mV/µs.

![pulse at the corners](plots/pulse_corners.png)

**ENC against sensor capacitance.** `noise` with the sensor swept, 1 µs CR-RC. 141 e with no sensor, 211 e at 5 pF, 312 e at 10 pF, 420 e at 15 pF and 529 e at 20 pF, about 21 e/pF. The 450 e limit of the specification holds at 10 pF.

![ENC against sensor capacitance](plots/enc_sensor.png)

**Baseline shift against leakage.** Settled OUT − VREF while the sensor leaks, with −Ut ln(1 − I/Isat) drawn over it for Ut = kT/q and Isat = 0.986 nA, the block run of kahu_feedback at OUT 0.2 V above IN. The transistors sit 1.5 mV (17 %) above the law at 300 pA and meet it near 0.9 nA. Mf is a stack of four units, whose small-signal slope is a little softer than one device's.

![baseline against leakage](plots/leakage.png)

**Loop gain and phase.** Tian's probe at the follower output, trim code 4, test bus off. The crossover is at 2.5 MHz with 10 pF and 17.5 MHz with no sensor.

![loop gain and phase](plots/loop.png)

**Injected steps.** The `inject` bench drives codes 1 to 7 directly, then sensor pulses of the same charges, each read at the same delay.

![injected steps](plots/injected_steps.png)

**Amplitude histogram.** 448 pulses (64 a code) through the sequencer at its product timing and the model in d_cosim, with seeded charge noise sized from the `noise` bench's ENC, read as the tester reads them.

![amplitude histogram](plots/histogram.png)

## Limits in the field

The amplifier keeps its gain as long as the mean current into IN stays below Isat. Past it, Mf cannot return the charge and OUT runs to its clip near 1.19 V. These limits come from the same `make datasheet` run (`python3 -m kahu.field`), at typical on the extracted core, where Isat is 0.986 nA.

| Limit | Measured | Against Isat |
|---|---|---|
| Largest mean input current with 60 fC pulses | 1.0 nA holds (every 60 µs, OUT tops at 0.68 V), 1.2 nA does not (every 50 µs, the steps collapse after 12 pulses) | 1.0 to 1.2 × Isat |
| Leakage at which the gain falls by 5 % | 1.02 nA (gain within 0.2 % up to 1.00 nA, 4 % low at 1.02 nA, OUT at its clip at 1.05 nA) | 1.03 × Isat |
| Baseline shift at 300 pA, 600 pA and 900 pA | 10.9, 27.2 and 62.7 mV | −Ut ln(1 − I/Isat) |

With a 10 pF sensor, a pulse rate R and a charge Q, R·Q plus the leakage must therefore stay below about 1 nA, with some margin for the slow corners and for mismatch (Isat from 0.92 to 1.03 nA). 60 fC pulses every 50 µs already pile up.

| Overload charge | Back within 2 mV | Q/Isat |
|---|---|---|
| 100 fC | 115 µs | 101 µs |
| 200 fC | 212 µs | 203 µs |
| 500 fC | 400 µs | 507 µs |
| 1 pC | 522 µs | 1014 µs |

Up to about 200 fC the output ramps down at Isat/Cf as the law predicts. Larger charges clip OUT at 1.19 V, the loop opens and IN leaves VREF, so Mf sees more than the saturated voltage and returns the charge faster than Q/Isat.

![pulse rate](plots/pulse_rate.png)

![overload recovery](plots/overload.png)

## Test mode

The tester starts the sequencer, which puts the amplifier in test mode and steps the injection codes 1 to 7, `PULSES` pulses a code. For each pulse `sample` is raised one clock before the plate edge (baseline read) and `PEAK` clocks after it (peak read), and the tester takes the difference of the two ATB reads. The step is code × C_unit × VTEST / Cf, and Mf's droop before the peak read is the same as for a sensor pulse of the same charge. Cf is built from the same unit, so the step is code × VTEST/(16 + TRIM) whatever the cap corner (42.5 mV a code at TRIM = 4), and the tester can check each code against that without knowing C_unit. The `inject` bench prints the worst deviation from it as `step_error_pct`. Entering test mode raises every plate to VTEST, which puts 60 fC on IN at once, and leaving it drops them all, so `amp_reset` holds RST for `CLEAR` ticks at entry and again at exit, and `done` rises one clock after the exit release.

| Parameter | Default | Meaning |
|---|---|---|
| DIVIDE | 50 | clocks per tick (1 µs at 50 MHz) |
| CLEAR | 4 | ticks of `amp_reset` at entry and at exit |
| SETTLE | 200 | ticks from the end of the entry reset to the first plate edge |
| HOLD | 4 | ticks the plates stay at VSS |
| REST | 26 | ticks from the plate return to the next edge |
| PEAK | 23 | clocks from the plate edge to the peak read (0.46 µs with 10 pF) |
| PULSES | 4 | pulses a code |

At the defaults a whole sequence takes 1.05 ms at 50 MHz. The sequencer's own bench runs exactly these defaults in d_cosim around the Verilog-A model and checks every clock: the code order and the pulse count, each strobe one clock before its edge and `PEAK` after it, the plate width and period, `amp_reset` at entry and exit, `busy` and `done`, each read step against code × C_unit × VTEST / Cf from the model's parameters (within 6 %, because Mf's droop before the read takes 3.3 % off code 1), and OUT back on its baseline 5 µs after `done`. At typical the code-1 step reads 41.6 mV against 43.0 mV. The planted fault that skips the last pulse of each code fails this bench.

| Bench | Figure | Run |
|---|---|---|
| `sequencer` (product defaults, model at typical) | 0 failures, 0 unknown output bits | CI, model and RTL |
| `whole` (10 MHz, DIVIDE = 10, PEAK = 5, PULSES = 1, transistors) | worst code 0.14 % at typical and 0.17 % at slow_hot; OUT 0.28 to 0.76 mV from its baseline 5 µs after `done` | CI, extracted core |
| `flow` (stock OpenROAD flow, sky130hd, 20 ns clock) | 0 violations, hold slack 0.430 ns slow and 0.115 ns fast, setup slack 12.8 and 14.9 ns | CI, routed block |

The routed sequencer is 6,593 µm² of die, with 2,267 µm² of standard cells at 37.8 % utilisation. The flow's `make lvs` is not run, because it fails as installed on this kit.

## Behavioural model

`model/kahu_csa.va` (compiled by OpenVAF in `make build`) is the amplifier as a few equations, on the pins IN, OUT, VREF, RST, TRIM[2:0] and the three plate groups.

| Part | Equation |
|---|---|
| feedback capacitance | Cf = cmain + TRIM0·ctrim0 + TRIM1·ctrim1 + TRIM2·ctrim2, charge Cf·V(IN, OUT) |
| input and plates | cin from IN to ground, cunit, 2·cunit and 4·cunit from each plate group to IN |
| amplifier | one pole: gm = 2π·gbw·cstage into cstage with gm/a0 across it, driven by V(VREF) − V(IN); clamped at 20 mV and 1.2 V without wind-up; OUT behind 200 Ω |
| Mf | I = ispec·[F(p − V(IN, VREF)) − F(p − V(OUT, VREF))], F(x) = ln²(1 + e^(x/2Ut)), with p set so that ispec·F(p) = isat. With IN on VREF and isat ≪ ispec this is isat·(1 − e^(−V/Ut)), and it grows towards strong inversion when OUT falls below VREF (the reverse branch). |
| sensor leakage | ileak pulled out of IN to VREF |
| reset | IN tied to OUT through ron while RST is high |

Its parameters come from block runs at the same corner, through the same netlists that sign-off simulates (`python3 -m kahu.model`, the `model` bench).

| Parameter | Block run | typical | Corners |
|---|---|---|---|
| isat, ut, ispec | kahu_feedback with 10 nA into the replica, OUT swept from 0.3 V below IN to 0.3 V above | 0.986 nA, 24.97 mV, 11.3 nA | 0.984 to 0.989 nA, Ut 23.2 mV (0 °C) to 28.0 mV (70 °C) |
| cmain, ctrim0 to ctrim2 | kahu_cf through kahu_cfswitch beside kahu_feedback, IN-to-OUT capacitance at codes 0 to 7 | 158.8, 10.28, 20.34, 40.31 fF | |
| cunit | kahu_inject, charge of each group into IN held on VREF, over VTEST | 10.08 fF | |
| a0, gbw, cin | bias, both stages and the follower, open loop from IN to the follower output with OUT held | 102.6 dB, 142 MHz, 1.30 pF | 93.5 to 103.6 dB, 108 to 160 MHz |

The fit is `kahu/model.py`: Isat is read at 0.2 V as the cell row reads it, Ut and the specific current are fitted in turns to the forward and reverse branches, the plates by least squares over the eight codes, and the loop's one pole so that it crosses the inverse feedback factor with the 10 pF sensor where the amplifier does. The same 30 fC pulse and trim search as the `pulse` bench (read from its deck) then run on the model and on the transistors.

| Corner | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_hot_passives_low |
|---|---|---|---|---|---|---|
| Model gain, mV/fC | 4.956 | 5.106 | 5.079 | 4.995 | 4.953 | 4.974 |
| Transistor gain, mV/fC | 4.958 | 5.099 | 5.098 | 4.984 | 4.974 | 4.986 |
| Trim code (both) | 4 | 1 | 1 | 7 | 7 | 7 |
| gain_error_pct | 0.028 | 0.14 | 0.37 | 0.22 | 0.42 | 0.25 |

The replica fault (one leg in place of ten, `tests/faults/replica_one_leg.patch`) moves the model's Isat from 0.986 nA to 9.84 nA, in a `model` run at typical on a copy of the committed design with the patch applied (`signoff sim signoff/kahu.toml model --corner typical`), as it moves the cell row `feedback_isat`. Model and transistors still agree there (0.045 %), because both carry the fault.

The model is good for charge gain, rise and droop. Its Mf law comes from the forward and reverse branches together, and at small leakage it gives a baseline shift about 7 % under the transistors' (10.3 against 11.1 mV at 300 pA on the block run). In the histogram run above the pooled width of the read steps is 330.5 e against an ENC of 312.1 e from the `noise` bench, 5.9 % wide. With 448 reads the width itself is known to about 3.4 % (one standard deviation), so the two agree within twice that. That run (`make histogram`, seed 17) found 0 sequencer failures under noise.

## Layout

![kahu_stage1, kahu_feedback and kahu_cf](layout.png)

kahu_stage1 (21,023 µm²), kahu_feedback (650 µm²) and kahu_cf (684 µm²) are drawn by `layout/kahu_core.py` and signed off on their own: DRC clean in KLayout and Magic, LVS matched, each cell's row met on its extracted netlist. The other blocks are schematics with estimated wire loads, and the top level is not drawn yet.
