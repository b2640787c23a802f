# kahu-charge charge-sensitive front end

kahu-charge turns a charge pulse from a 10 pF photodiode or piezo sensor into a positive step of 5 mV/fC on a 0.3 V baseline. It is an IP block for a mixed-signal microcontroller on SKY130 and runs from 1.62 to 1.98 V between 0 and 70 °C. Its feedback resistor is a subthreshold NMOS (Mf) biased by a replica ten times wider that carries 10 nA with its source on VREF, so Mf saturates at Isat = 1 nA whatever its threshold. Small signals see Ut/Isat (26 MΩ at 27 °C, a 5 µs decay), and large pulses decay as a ramp of Isat/Cf. A charge-injection test mode, stepped by a SystemVerilog sequencer, lets a production tester check the gain of every die.

Features:

- charge gain 5 mV/fC after a 3-bit trim of the feedback capacitor, ENC of 269 e rms at 10 pF with a 1 µs CR-RC shaper (324 e at the worst corner);
- rise time of 91 ns at typical and 135 ns at the worst corner, with no overshoot;
- 3.36 mW at typical with IBIAS at the top of its 10 µA ± 5 % range;
- baseline shift of −Ut ln(1 − I/Isat) under sensor leakage I;
- seven injection codes of 10 fF units switched from VTEST, read through the analog test bus; Cf is built from the same unit, so code n steps OUT by n × VTEST/(16 + TRIM) at every corner;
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
| IBIAS | bias | 10 µA ± 5 % | reference current drawn out of the pin |
| VTEST | analog in | 0.85 V | injection level |
| TEST_EN | digital | VDD | high: injection plates idle at VTEST |
| INJ[2:0] | digital | VDD | with TEST_EN high, a 1 pulls that group of 1, 2 or 4 units to VSS |
| TRIM[2:0] | digital, static | VDD | feedback capacitance, one unit a step |
| RST | digital | VDD | high: IN tied to OUT, bias filters bypassed (power-on reset, test entry and exit, overload) |
| ATB_EN | digital | VDD | connects OUT to ATB |
| ATB | analog | | analog test bus, 5 pF with its pad |

The sequencer (kahu_seq) has `clk` (up to 50 MHz), `rst_n` and `start` in, and the registered outputs `test_en`, `atb_en`, `inj[2:0]`, `amp_reset`, `sample`, `busy` and `done`. `amp_reset` drives RST, ORed with the power-on reset outside the IP.

## Pin characteristics

From one `make datasheet` run (`python3 -m kahu.pins`, the `pins` run) at the six corners on the extracted core; "typical" and the range over the corners.

| Pin or figure | typical | Over the corners | How it is read |
|---|---|---|---|
| Digital input capacitance, TEST_EN, INJ[2:0], TRIM[2:0], ATB_EN | 1.83 to 2.08 fF | 1.69 to 2.21 fF | charge drawn from the pin's driver over an edge |
| RST input capacitance | 4.11 fF | 3.88 to 4.40 fF | the same |
| RST high time to clear an overload | 1.83 µs | 0.98 to 2.63 µs | from RST's edge until OUT, clipped by 1 pC, is within 2 mV of its baseline; hold RST at least 3 µs |
| OUT 20 µs after that release | 0.02 mV | −0.02 to 0.63 mV | from its baseline |
| Injection plate fall and rise, VTEST behind 100 Ω | 1.64 and 1.75 ns | 1.63 to 1.68 and 1.66 to 2.49 ns | 10 to 90 % of the plate swing after an INJ edge |
| INJ edge to plate edge | under 1.4 ns | under 1.4 ns | 50 % to 50 % |
| Test bus on resistance, OUT 0.3 to 0.7 V | 1.96 to 2.17 kΩ | 1.68 to 3.11 kΩ | the T-gate alone |
| ATB within 1 mV of OUT after ATB_EN rises onto a discharged 5 pF pad | 70 ns | 64 to 76 ns | OUT dips by 21 to 28 mV meanwhile |
| ATB within 0.3 mV after a 60 fC step | 241 ns | 226 to 371 ns | settling of the bus and pad behind OUT |

The digital pins are CMOS inputs at VDD levels with no pull-up or pull-down; drive them from the microcontroller's logic.

## Recommended operating conditions

| Quantity | Min | Typ | Max | Notes |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 V | see the absolute maximum ratings for the top |
| Temperature | 0 | 27 | 70 °C | |
| IBIAS, drawn out of the pin | 9.5 | 10 | 10.5 µA | Isat and the power follow IBIAS one for one. At ± 10 % the mismatch spread would take Isat under 0.8 nA at slow_cold, so the tolerance is ± 5 %. The `isat_ibias` row holds Isat at both ends at every corner. |
| IBIAS pin voltage (the sink's compliance) | 0.30 | 0.535 | 0.79 V | the pin sits one diode below VDD, so the external sink must hold its current with as little as 0.30 V across it (slow_cold, 10.5 µA; `pins` run, 9.5 to 10.5 µA, six corners) |
| VREF | | 0.3 V | | simulated behind 100 Ω; the sensor returns to VREF, so noise on VREF reaches both inputs alike and OUT sees it once, not C_t/Cf times. Noise on VREF shaped by the 1 µs CR-RC adds to ENC at 0.80 µV a electron: 100 µV rms adds about 125 e in quadrature. A larger source impedance was not run. |
| VTEST | | 0.85 V | | simulated behind 100 Ω; only read in test mode, where a step of n units moves OUT by n × VTEST/(16 + TRIM), so VTEST's error and noise scale the test step one for one. Behind 10 kΩ the code-7 step is unchanged to 0.001 % and the plates' rise slows from 1.75 to 3.07 ns at typical (`pins` run). |
| VDD noise, 10 kHz to 1 MHz | | | 2.85 mV rms | from the largest VDD-to-OUT gain (0.088 V/V at fast_hot, CI run, extracted core): 1 mV of in-band ripple gives about 110 e at OUT, and 2.85 mV rms added in quadrature takes the worst ENC at 10 pF (324 e, fast_hot) to the 450 e limit. This holds with negligible capacitance from the IBIAS pin to VSS. The stage-2 load takes its gate from the IBIAS pin, and a pad and an external sink on the pin keep that gate from following VDD. The gain then misses 0.1 V/V at several corners, and the allowance is smaller in proportion. |
| Mean current into IN (leakage plus pulse rate × charge) | | | below Isat | Isat is 0.88 nA at the least (IBIAS 9.5 µA, slow_hot), so keep the mean under about 0.8 nA; see "Limits in the field" |
| IN pad leakage | | | 300 pA | the baseline-shift row is met at 300 pA (12.6 mV at slow_hot); the shift is −Ut ln(1 − I/Isat) |
| IN pad and sensor capacitance | | 10 pF | | ENC rises by about 17 e a pF past 10 pF at typical and 21 at fast_hot (`noise` with the sensor swept); the pad's own capacitance adds to the sensor's. The 10 pF rise time and the phase margin are held at 0 and 10 pF. |

## Application circuit

```
              VDD 1.62..1.98 V
               |
   IBIAS  -----+-- 10 uA +/- 5 % current sink to VSS (compliance above)
               |
 sensor   +----+----+
 10 pF    |  IN     |  OUT ---> next stage (1 pF as simulated)
   ||-----+  kahu   |
   ||-----+  charge |  ATB ---> tester's analog bus (5 pF pad)
          |  VREF   |
          +----+----+
               |
   VREF 0.3 V -+-- low-impedance reference; the sensor returns here, not to VSS
   VTEST 0.85 V -- injection level, needed in test mode only
   RST, TRIM[2:0], TEST_EN, INJ[2:0], ATB_EN from the MCU's logic (VDD levels)
```

- **Sensor and return.** The sensor sits between IN and VREF. Returning it to VSS would put VSS noise across it and, through C_t/Cf, on OUT.
- **Power-on RST.** Hold RST high while VDD and IBIAS come up and for at least 20 µs after VDD is within range. With RST released 20 µs after VDD is within range, the replica is still short of its working level at the release. OUT and the replica settle within 74.3 µs of the ramp's start at slow_cold in the `startup` run (VDD and IBIAS ramped over 10 µs, RST released at 30 µs, CI run), so OUT is valid from then. OUT is not valid while RST is high (see the start-up curve).
- **Setting TRIM in production.** The tester applies a known external charge (a voltage step through a known test capacitor onto IN, 30 fC for example) at TRIM code 4, reads the step, and picks the code nearest to 5 mV/fC, one unit a code, as the `pulse` bench does. The on-chip injection cannot set the gain, because it checks a ratio: code n steps OUT by n × VTEST/(16 + TRIM) whatever the MIM corner, so it confirms the trim code and the plates, not the absolute gain.
- **Reset during operation.** RST may be pulsed at any time to clear an overload; a reset in a test leaves OUT where it was (see test mode).

## Absolute maximum ratings

The kit states no breakdown ratings for its 1.8 V devices. Its device documentation (SkyWater SKY130 PDK, Device details, 1.8 V NMOS FET and 1.8 V PMOS FET) gives the range in which their models are valid, V_DS and V_GS from 0 to 1.95 V and V_BS from +0.3 to −1.95 V, and every transistor of the IP is such a device.

| Quantity | Rating |
|---|---|
| VDD to VSS | 1.98 V, the top of the specification's range; no higher voltage has been simulated |
| Any other pin | VSS − 0.3 V to VDD + 0.3 V (the junctions' forward limit in the kit's model range) |
| Temperature, operating | 0 to 70 °C |

The specification's supply range ends 30 mV past the kit's stated model range for its 1.8 V devices (1.95 V). Sign-off runs the fast corners at 1.98 V with the kit's models as they are, so the figures at 1.98 V carry that caveat. The IP has no ESD structure; the pads that the integrator places carry it.

The corners of sign-off are typical (tt, 1.8 V, 27 °C), slow_cold and slow_hot (ss, 1.62 V, 0 and 70 °C, high resistors and capacitors), fast_cold and fast_hot (ff, 1.98 V, 0 and 70 °C, low resistors and capacitors), and slow_hot_passives_low (ss, 1.62 V, 70 °C, low resistors and capacitors), a crossing kept as a corner. The cells' own rows run at the first five.

## Electrical characteristics

Every row of the specification and of the project, with its limit, its figure at typical and its worst figure over the six corners (and the eight mismatch samples where a row has them). The figures come from the clean-clone CI run named in the README (commit fb18142), which ran `signoff run` on every configuration in `signoff/`. "Extracted core" means kahu_stage1, kahu_feedback and kahu_cf from their extracted layout (capacitance only) and every other block from its schematic.

| Row | Limit | Typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Peak charge gain after trim, 10 pF | 4.5 to 5.5 mV/fC | 4.92 | 5.23 | slow_hot_passives_low | extracted core |
| Nonlinearity, 10 to 60 fC | ≤ 0.5 % | 0.0045 | 0.0093 | fast_hot | extracted core |
| Rise time 10 to 90 % | ≤ 250 ns | 90.9 | 135.4 | fast_hot | extracted core |
| Overshoot, signed | ≤ 5 % | −0.052 | −0.047 | fast_cold | extracted core |
| Baseline shift with 300 pA leakage | ≤ 40 mV | 10.9 | 12.6 | slow_hot | extracted core |
| Gain change with 300 pA leakage | ≤ 5 % | 0.0078 | 0.059 | fast_hot | extracted core |
| ENC, 10 pF, 1 µs CR-RC | ≤ 450 e | 269 | 324 | fast_hot | extracted core |
| Injection error, codes 1 to 7, before trim, six corners | ≤ 3 % | 0.082 | 0.149 | slow_hot | extracted core |
| Injection error, 8 mismatch samples | ≤ 3 % | | 0.319 | typical, sample 8 | extracted core |
| Quiescent power, IBIAS 10.5 µA | ≤ 3.5 mW | 3.36 | | typical only | extracted core |
| Whole circuit through the test sequence | ≤ 3 % | 0.16 | 0.20 | slow_hot_passives_low | extracted core, sequencer in Icarus |
| Phase margin, RST low, 0 and 10 pF, test bus off and on | ≥ 55° | 81.6 to 87.4 | 66.0 | slow_hot_passives_low, 0 pF, bus on | extracted core |
| Phase margin with RST high, 0 and 10 pF (project) | ≥ 55° | 76.6 | 66.5 | fast_hot, 10 pF | extracted core |
| Start-up to settled output and replica | ≤ 500 µs | 60.1 | 74.3 | slow_cold | extracted core |
| OUT 5 µs after `done`, from its baseline (project) | ≤ 5 mV | 0.59 | 0.80 | fast_hot | extracted core, sequencer in Icarus |
| VDD-to-OUT gain, 10 kHz to 1 MHz, IBIAS pin with negligible capacitance to VSS (project; capacitance on the pin misses 0.1 V/V at several corners, see VDD noise) | ≤ 0.1 V/V | 0.048 | 0.088 | fast_hot | extracted core |
| Saturation margin, idle, at 60 fC at code 4 and at the trimmed code with 300 pA, and with RST high (project) | ≥ 50 mV | 115 | 55.6 | fast_hot | extracted core |
| Isat from the pulse decay (project) | 0.8 to 1.2 nA | 0.968 | 0.932 to 1.000 | slow_cold, fast_cold | extracted core |
| Isat, 8 mismatch samples (project) | 0.8 to 1.2 nA | | 0.893 to 1.093 | typical | extracted core |
| Isat at IBIAS 9.5 and 10.5 µA (project) | 0.8 to 1.2 nA | 0.916 and 1.020 | 0.874 to 1.055 | slow_hot at 9.5 µA, fast_hot at 10.5 µA | extracted core |
| ENC at every corner (project) | ≤ 350 e | 269 | 324 | fast_hot | extracted core |
| Rise time at every corner (project) | ≤ 150 ns | 90.9 | 135.4 | fast_hot | extracted core |
| Model against transistors, charge gain | ≤ 3 % | 0.20 | 0.46 | fast_cold | model against extracted core |
| Sequencer bench around the model, failures | 0 | 0 | | product defaults | model, sequencer in Icarus |
| Sequencer reset test, unknown outputs | 0 | 0 | | product defaults | RTL in Icarus |
| Sequencer routing and DRC violations | 0 | 0 | | | sky130hd layout from the stock flow |
| Sequencer worst slack, slow corner, 5 % derate | ≥ 0 ns | 0.430 (hold) | | ss, 1.60 V, 100 °C | sky130hd layout from the stock flow |
| Sequencer worst slack, fast corner, 5 % derate | ≥ 0 ns | 0.115 (hold) | | ff, 1.95 V, −40 °C | sky130hd layout from the stock flow |
| First-stage input noise at 160 kHz (kahu_stage1, five corners) | ≤ 5.5 nV/√Hz | 3.62 | 4.36 | fast_hot | extracted cell |
| Mf current with 10 nA in (kahu_feedback, five corners) | 0.9 to 1.1 nA | 0.986 | 0.983 to 0.989 | slow_cold, fast_hot | extracted cell |
| IN-to-OUT capacitance against the MIM law (kahu_cf, five corners) | ≤ 2 % | 1.18 | 1.45 | fast_cold | extracted cell |
| ENC at typical (stretch) | ≤ 300 e | 269, met | | | extracted core |
| Rise time (stretch) | ≤ 150 ns | 90.9 | 135.4, met | fast_hot | extracted core |

Power at typical is 3.20 mW at IBIAS 10 µA, 3.36 mW at 10.5 µA (the row's figure), and 3.71 mW at 10.5 µA and 1.98 V, the largest that the operating conditions allow (the `power` bench prints all three). Overshoot is read on OUT with the charge that Mf removed added back (OUT + (1/Cf)∫I_Mf dt, from Mf's own current in the run), as the corrected peak over the corrected value 3 µs after the pulse, minus one; the small negative figures say the response has no overshoot. The phase margins are read at the 0 dB crossings, and the bench would read 0 if the phase passed −180° anywhere the loop gain is above 0 dB. Gain margins are 16.4 to 40.3 dB.

The trim code that the calibration pulse picks is 4 at typical, 0 at slow_cold and slow_hot (cap high) and 7 at fast_cold, fast_hot and slow_hot_passives_low (cap low).

### ENC by device group

`noise` prints ENC split by device group (`python3 benches/noise_post.py`, tested against known shares in `tests/test_enc.py`). From the same CI run, on the extracted core, in e rms (white, flicker, together); the groups add in quadrature:

| Group | typical | fast_hot |
|---|---|---|
| input pair | 122.8, 107.6, 163.2 | 144.6, 100.1, 175.8 |
| folding sinks | 144.7, 54.8, 154.7 | 171.4, 60.7, 181.8 |
| NMOS cascodes | 35.7, 45.0, 57.4 | 85.2, 99.3, 130.8 |
| PMOS cascodes | 0.5, 0.4, 0.6 | 0.6, 0.5, 0.8 |
| mirror tops | 41.9, 7.9, 42.6 | 65.9, 11.7, 66.9 |
| tail and tail cascode | 16.9, 7.0, 18.3 | 27.7, 11.6, 30.0 |
| Mf and replica | 124.4, 0.6, 124.4 | 130.1, 0.6, 130.1 |
| bias lines | 21.8, 6.0, 22.6 | 35.5, 8.8, 36.6 |
| stage 2 | 4.4, 9.2, 10.2 | 5.0, 11.9, 12.9 |
| rest (follower, switches, injection, bench sources) | 6.2, 1.0, 6.3 | 7.7, 1.3, 7.8 |
| all | 235.2, 129.7, 268.6 | 284.4, 155.1, 324.0 |

The pair and the sinks lead, with Mf and its replica next. From typical to fast_hot the NMOS cascodes' flicker grows the most, from 45 to 99 e.

## Typical curves

Made by the `make datasheet-*` targets on 24 December 2026 (the runs, under `build/datasheet`; `datasheet-recovery` and `datasheet-pins` were started by themselves beside `datasheet-field`, whose stamp was moved into its folder by hand after its make was stopped) and `python3 -m kahu.plots` (the pictures), on the extracted core, at typical unless a corner is named. Each picture names its run and commit at its foot. The runs were made on commit fb18142, the design of the CI run; "with uncommitted changes" there means edits to documents and to the resistance check's configuration, which no datasheet run reads.

**Start-up.** `startup` at typical: VDD and IBIAS ramp over 10 µs, RST is held to 30 µs. While RST is high, OUT follows IN through the reset path and swings between the rails as the bias comes up; it is not valid until after the release. OUT and the replica gate (IREP) are within 5 mV of their operating-point values at 60.1 µs (74.3 µs at slow_cold in the CI run).

![start-up](plots/startup.png)

**Pulse response at the six corners.** 30 fC on 10 pF after trim, OUT minus its baseline. The tail falls at Isat/Cf, about 5 mV/µs.

![pulse at the corners](plots/pulse_corners.png)

**ENC against sensor capacitance.** `noise` with the sensor swept at every corner, 1 µs CR-RC; the picture shows typical and the worst corner, fast_hot. At typical 135 e with no sensor, 189 e at 5 pF, 269 e at 10 pF, 355 e at 15 pF and 443 e at 20 pF, about 17 e/pF past 10 pF; at fast_hot 151, 225, 324, 428 and 533 e, about 21 e/pF. The specification's 450 e holds at 10 pF at every corner; at 20 pF it is passed at slow_hot, fast_hot and slow_hot_passives_low, which the run reports as a missed row of a sweep that goes past the specification's sensor.

![ENC against sensor capacitance](plots/enc_sensor.png)

**Loop gain and phase.** Tian's probe at the follower output, after the trim search, at typical with 10 pF and the test bus off, at the worst condition with RST low (slow_hot_passives_low, no sensor, bus on) and at the worst with RST high (the same corner and condition). The phase is drawn unwrapped, with no wrap line, and each crossover is marked with its margin: 87.4° at 3.6 MHz at typical, 66.0° at 15 MHz with RST low and 63.0° at 15 MHz with RST high and the bus on. The last condition (RST high with the test bus on) is not a row of sign-off, which holds RST high with the bus off (66.5° at worst). Below the crossover the phase dips to about −155° near 7 kHz at typical, where the loop gain is still about 60 dB.

![loop gain and phase](plots/loop.png)

**Baseline shift against leakage.** Settled OUT − VREF while the sensor leaks, with −Ut ln(1 − I/Isat) drawn over it for Ut = kT/q and the Isat of the kahu_feedback block run. The transistors sit 1.9 mV (21 %) above the law at 300 pA (10.9 against 9.1 mV) and 1.7 mV above it at 900 pA (62.7 against 60.9 mV). Mf is a stack of four units, whose small-signal slope is a little softer than one device's.

![baseline against leakage](plots/leakage.png)

**Decay ramp under leakage.** A 60 fC pulse at typical with 300 and 600 pA of leakage; the tail falls at (Isat − I)/Cf. The ramp reads 4.90, 3.43 and 1.96 mV/µs at 0, 300 and 600 pA, against 4.85, 3.38 and 1.90 mV/µs from (Isat − I)/Cf with the block run's Isat of 0.986 nA, about 1 % to 3 % steeper.

![decay ramp](plots/decay_ramp.png)

**Injected steps.** The `inject` bench drives codes 1 to 7 directly, then sensor pulses of the same charges, each read at the same delay.

![injected steps](plots/injected_steps.png)

**Amplitude histogram.** Not remade for this design: the many-pulse run of the model with seeded charge noise (`make histogram`) stopped at 1.2 ms with ngspice's "timestep too small" on the noise source (`doc/failures.md`). The model's own rows (`model_gain`, `sequencer_bench`) are met in CI.

## Limits in the field

The amplifier keeps its gain as long as the mean current into IN stays below Isat. Past it, Mf cannot return the charge and OUT runs to its clip near 1.19 V. These limits come from the same `make datasheet` run (`python3 -m kahu.field`, the `field` run), at typical on the extracted core, where Isat is 0.986 nA in the kahu_feedback block run.

| Limit | Measured | Against Isat |
|---|---|---|
| Largest mean input current with 60 fC pulses | 1.0 nA holds (every 60 µs, OUT tops at 0.67 V), 1.2 nA does not (every 50 µs, the steps collapse after 13 pulses; every 40 µs after 7) | 1.0 to 1.2 × Isat |
| Leakage at which the gain falls by 5 % | 1.02 nA (gain within 0.1 % up to 1.00 nA, 1.2 % low at 1.02 nA, OUT at its clip at 1.05 nA) | 1.04 × Isat |
| Baseline shift at 300 pA, 600 pA and 900 pA | 10.9, 27.2 and 62.7 mV | −Ut ln(1 − I/Isat) |

With a 10 pF sensor, a pulse rate R and a charge Q, R·Q plus the leakage must therefore stay below about 1 nA, with some margin for the slow corners, the IBIAS tolerance and mismatch (Isat from 0.87 nA at 9.5 µA and slow_hot to 1.09 nA in the mismatch samples, CI run). 60 fC pulses every 50 µs already pile up.

| Overload charge | Back within 2 mV | Q/Isat |
|---|---|---|
| 100 fC | 115 µs | 101 µs |
| 200 fC | 212 µs | 203 µs |
| 500 fC | 406 µs | 507 µs |
| 1 pC | 543 µs | 1014 µs |

Up to about 200 fC the output ramps down at Isat/Cf as the law predicts. Larger charges clip OUT at 1.19 V, the loop opens and IN leaves VREF, so Mf sees more than the saturated voltage and returns the charge faster than Q/Isat.

**Recovery after a clipped pulse train.** 20 pulses of 60 fC every 10 µs, three times the mean current that Mf can return, at the six corners (`python3 -m kahu.field recovery`, the `recovery` run). OUT clips by the third to fifth pulse (at 0.95 to 0.98 V at the slow corners and 1.19 to 1.45 V at typical and the fast corners), IN drifts 46 to 53 mV under VREF, and after the last pulse OUT is back within 2 mV of its baseline in 497 µs at typical and 462 to 536 µs over the corners (slow_hot the slowest). Pulse RST to clear it sooner: under RST OUT settles in under 3 µs (see the pin characteristics).

![recovery after a clipped train](plots/recovery.png)

![pulse rate](plots/pulse_rate.png)

![overload recovery](plots/overload.png)

## Test mode

The tester starts the sequencer, which puts the amplifier in test mode and steps the injection codes 1 to 7, `PULSES` pulses a code. For each pulse `sample` is raised one clock before the plate edge (baseline read) and `PEAK` clocks after it (peak read), and the tester takes the difference of the two ATB reads. The step is code × C_unit × VTEST / Cf, and Mf's droop before the peak read is the same as for a sensor pulse of the same charge. Cf is built from the same unit, so the step is code × VTEST/(16 + TRIM) whatever the cap corner (42.5 mV a code at TRIM = 4), and the tester can check each code against that without knowing C_unit. The `inject` bench prints the worst deviation from it as `step_error_pct`, which is the production check: in the CI run it is 1.35 % (slow_hot) to 2.30 % (fast_cold, code 1), every code reading low by about the same share (1.63 to 2.30 % at fast_cold, 1.76 % at worst at typical), so a tester window of ± 3 % around n × VTEST/(16 + TRIM) passes every corner of the extracted core with margin. Entering test mode raises every plate to VTEST, which puts 60 fC on IN at once, and leaving it drops them all, so `amp_reset` holds RST for `CLEAR` ticks at entry and again at exit, and `done` rises one clock after the exit release.

| Parameter | Default | Meaning |
|---|---|---|
| DIVIDE | 50 | clocks per tick (1 µs at 50 MHz) |
| CLEAR | 4 | ticks of `amp_reset` at entry and at exit |
| SETTLE | 200 | ticks from the end of the entry reset to the first plate edge |
| HOLD | 4 | ticks the plates stay at VSS |
| REST | 26 | ticks from the plate return to the next edge |
| PEAK | 23 | clocks from the plate edge to the peak read (0.46 µs with 10 pF) |
| PULSES | 4 | pulses a code |

**Test mode driven by hand.** The sequencer wraps every change of TEST_EN in RST. Driven by hand without RST, raising TEST_EN puts 60 fC on IN at once and dropping it takes them off again, and OUT swings far from its baseline before Mf returns the charge. Drive test mode through the sequencer, or hold RST high around each change of TEST_EN. From the `pins` run (OUT's largest departure and the time until it is back within 2 mV):

| TEST_EN changed | Entry | Exit |
|---|---|---|
| bare, typical | −257 mV, 16.6 µs | +294 mV, 74.8 µs |
| bare, over the corners | −247 to −263 mV, 11.3 to 24.7 µs | +292 to +294 mV, 58.3 to 95.7 µs |
| inside 4 µs of RST, typical | −222 mV, 4.0 µs | +226 mV, 4.0 µs |
| inside 4 µs of RST, over the corners | −195 to −230 mV, 4.0 to 5.3 µs | +194 to +236 mV, 4.0 to 5.2 µs |

With RST around the change the departure lasts only as long as RST is held (OUT follows IN through the reset path meanwhile) and is gone within 1.3 µs of the release. ATB_EN raised while OUT idles pulls OUT down by 21 to 28 mV for under 0.1 µs while the pad charges.

At the defaults a whole sequence takes 1.05 ms at 50 MHz. The sequencer's own bench runs exactly these defaults in d_cosim around the Verilog-A model and checks every clock: the code order and the pulse count, each strobe one clock before its edge and `PEAK` after it, the plate width and period, `amp_reset` at entry and exit, `busy` and `done`, each read step against code × C_unit × VTEST / Cf from the model's parameters (within 6 %, because Mf's droop before the read takes 3.3 % off code 1), and OUT back on its baseline 5 µs after `done`. At typical the code-1 step reads 41.1 mV against 42.6 mV. The planted fault that skips the last pulse of each code fails this bench.

| Bench | Figure | Run |
|---|---|---|
| `sequencer` (product defaults, model at typical) | 0 failures, 0 unknown output bits | CI, model and RTL |
| `whole` (10 MHz, DIVIDE = 10, PEAK = 5, PULSES = 1, transistors) | worst code 0.16 % at typical and 0.20 % at slow_hot_passives_low; OUT 0.39 to 0.80 mV from its baseline 5 µs after `done` | CI, extracted core |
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
| cmain, ctrim0 to ctrim2 | kahu_cf through kahu_cfswitch beside kahu_feedback, IN-to-OUT capacitance at codes 0 to 7 | 160.4, 10.17, 20.30, 40.60 fF | main 130.5 (cap low) to 194.8 fF (cap high) |
| cunit | kahu_inject, charge of each group into IN held on VREF, over VTEST | 10.08 fF | |
| a0, gbw, cin | bias, both stages and the follower, open loop from IN to the follower output with OUT held | 103.9 dB, 216 MHz, 1.87 pF | 94.2 to 105.5 dB, 150 to 242 MHz |

The fit is `kahu/model.py`: Isat is read at 0.2 V as the cell row reads it, Ut and the specific current are fitted in turns to the forward and reverse branches, the plates by least squares over the eight codes, and the loop's one pole so that it crosses the inverse feedback factor with the 10 pF sensor where the amplifier does. The same 30 fC pulse and trim search as the `pulse` bench (read from its deck) then run on the model and on the transistors.

| Corner | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_hot_passives_low |
|---|---|---|---|---|---|---|
| Model gain, mV/fC | 4.928 | 5.102 | 5.076 | 5.250 | 5.206 | 5.228 |
| Transistor gain, mV/fC | 4.918 | 5.082 | 5.082 | 5.227 | 5.219 | 5.227 |
| Trim code (both) | 4 | 0 | 0 | 7 | 7 | 7 |
| gain_error_pct | 0.20 | 0.38 | 0.11 | 0.46 | 0.25 | 0.0043 |

The replica fault (one leg in place of ten, `tests/faults/replica_one_leg.patch`) moved the model's Isat from 0.986 nA to 9.84 nA, in a `model` run at typical on the design before the present first stage (kahu_feedback is the same cell; the run was not repeated) on a copy of the committed design with the patch applied (`signoff sim signoff/kahu.toml model --corner typical`), as it moves the cell row `feedback_isat`. Model and transistors still agree there (0.045 %), because both carry the fault.

The model is good for charge gain, rise and droop. Its Mf law comes from the forward and reverse branches together, and at small leakage it gives a baseline shift about 7 % under the transistors' (10.3 against 11.1 mV at 300 pA on the block run). The histogram run, which compares the read width with ENC under seeded noise, did not finish on this design (see the curves).

## Layout

![kahu_stage1, kahu_feedback and kahu_cf](layout.png)

kahu_stage1 (147.2 × 415.3 µm, 61,106 µm²), kahu_feedback (650 µm²) and kahu_cf (684 µm²) are drawn by `layout/kahu_core.py` and signed off on their own at five corners: DRC clean in KLayout and Magic (antenna rules are not run, and no cell asks for density), LVS matched, each cell's row met on its extracted netlist (capacitance only). `make rc-check` extracts kahu_stage1 with wire resistance too (`doc/crossings.md`). The layout notes (`layout/README.md`) give each gate net's series resistance and the first stage's capacitance table. The other blocks are schematics with estimated wire loads, and the top level is not drawn yet.
