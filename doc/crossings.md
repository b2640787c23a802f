# Corner crossings

The five locked corners move the passives together with the transistors. Slow silicon always runs at 1.62 V with the poly resistors and the MIM on their high side, and fast silicon always runs at 1.98 V with both on their low side. The specification gives supply and temperature as ranges (1.62 to 1.98 V, 0 to 70 C), and the kit's transistor and passive corners vary independently, so a die can just as well combine them the other way. Before we call the corners closed, the shortest bench of every block is run once at four crossings that the locked set never reaches:

| Corner | Process | VDD | Temperature | res and cap |
|---|---|---|---|---|
| `slow_cold_nominal_passives` | ss | 1.62 V | 0 C | typical |
| `fast_hot_low_supply` | ff | 1.62 V | 70 C | typical |
| `slow_hot_passives_low` | ss | 1.62 V | 70 C | low |
| `fast_cold_passives_high` | ff | 1.98 V | 0 C | high |

The passives matter in two places. Cf, the trim units and the injection units are MIM, so the MIM corner sets how far the trim search has to reach. The model fit of the CI run puts the main plate (cmain) at 130.5 fF at the cap-low corners and 194.8 fF at the cap-high corners against 160.4 fF at typical, -18.6 % and +21.4 %, and the cap-low corners need code 7, the end of the trim's range. The Miller nulling resistor in stage 2 (`XRZ`), the 1 Mohm reset path in `kahu_cfswitch` and the bias filter resistors are `res_high_po`, so the resistor corner moves the stage-2 zero and the reset zero. The last two crossings put the low passives on the slowest transistors and the high passives on the fastest, so the trim ends up at or near one end of its range (code 7 or code 1) while the loop runs at its slowest or fastest. The second crossing puts fast transistors at 1.62 V and 70 C, which checks that the fast corner does not rely on the extra 0.36 V of supply for its headroom and rise time.

## Running the crossings

    make crossings

The target builds first (`make build`, which writes the drawn cells' GDS) and then runs eight benches at each of the four corners. It runs four simulations at a time by default (`CROSSING_JOBS`), each with one ngspice thread.

| Configuration | Bench | Blocks | Figures |
|---|---|---|---|
| `crossings/kahu_crossings.toml` | `pulse` | whole amplifier | gain after trim, trim code, rise, overshoot, Isat from the decay |
| | `loop` | whole amplifier | phase margin at 0 and 10 pF, test bus off and on, and with RST high |
| | `headroom` | bias, both stages, follower | least V_DS - V_DS,sat, idle and at the 60 fC peak |
| | `supply` | whole amplifier | largest VDD-to-OUT gain, 10 kHz to 1 MHz |
| | `startup` | whole amplifier | power-up to settled OUT and replica gate |
| | `inject` | injection units, plate drivers, amplifier | injection error at codes 1 to 7 |
| `crossings/kahu_feedback_crossings.toml` | `feedback` | `kahu_feedback` | Mf saturation current |
| `crossings/kahu_cf_crossings.toml` | `cf` | `kahu_cf` | capacitance error against the kit's MIM law |

Each configuration includes its counterpart in `signoff/` and `crossings/corners.toml`, which holds three of the corners. The fourth, `slow_hot_passives_low`, is in `crossings/slow_hot_passives_low.toml`, which `signoff/kahu.toml` includes as a sixth corner and the two cell configurations here include directly. The configurations live outside `signoff/`, so CI never picks them up, and they are meant for `signoff sim` only. Include paths are taken from the project root, so every command must be started there. An included corner can only be given `lib`, `extra_lib` or `rcx`, which is why the crossings have names of their own rather than reusing the locked ones.

Every run has this form (here `pulse` at `fast_hot_low_supply`):

    signoff sim crossings/kahu_crossings.toml pulse --corner fast_hot_low_supply --samples 0 -j 1 --out build/crossings/runs/kahu.pulse.fast_hot_low_supply

`--samples 0` leaves out the mismatch rows (`isat_mismatch`, `injection_mismatch`), so each bench runs once per condition. We give each run its own `--out` because `signoff sim` otherwise writes every corner of a bench to `build/signoff/NAME.sim.BENCH` and refuses a second run there while the first one holds the folder. The printed lines of each run, with the command and its exit status, go to `build/crossings/CONFIG.BENCH.CORNER.log`, and `build/crossings/crossings.log` collects all of them. A run whose figure line holds no `name=number` (an ngspice error, a crash or a failed measure) is marked `FAILED: no figure` in its log and makes the target fail after every other run has finished. A missed row is printed in the summary but does not fail the target.

In `kahu_crossings`, `kahu_stage1`, `kahu_feedback` and `kahu_cf` are simulated from their extracted layout, because `signoff/kahu.toml` gives them a `layout` key. Every other block (`kahu_bias`, `kahu_stage2`, `kahu_follower`, `kahu_cfswitch`, `kahu_inject`, `kahu_testbus` and the kit inverter) is the schematic. The two cell configurations simulate their cell from the extracted layout only. Each log ends with the list of extracted netlists that the run used.

## Results

Four sets of crossing runs were made, all on the design before the present first stage (1 mA tail, 960 µm pair, 5 pF Miller capacitor). They were not repeated on the present design, so the tables below describe that earlier design; the one crossing that matters most to the loop, `slow_hot_passives_low`, is a corner of `signoff/kahu.toml` and so holds every row of the present design in CI. The last run holds for that earlier design.

### Last run, after the bias repair

`make crossings`, started on Thu Dec 24 06:21:49 UTC 2026 and finished at 06:29:30 (7 min 41 s, four runs at a time, while other simulations shared the machine), on the design in which the stage-2 load takes its gate from the reference diode and the replica boost stops near the replica's working level. All 32 runs gave figures and exited with status 0. `kahu_stage1`, `kahu_feedback` and `kahu_cf` are simulated from their extracted layout and every other block from the schematic. No binding row was missed, and the stretch rise row was missed at fast_hot_low_supply and fast_cold_passives_high, as before.

| Figure | Limit | slow_cold_nominal_passives | fast_hot_low_supply | slow_hot_passives_low | fast_cold_passives_high |
|---|---|---|---|---|---|
| `pulse.gain_mv_fc` | 4.5 to 5.5 | 4.960 | 4.945 | 4.986 | 5.093 |
| `pulse.trim_code` | | 4 | 4 | 7 | 1 |
| `pulse.rise_ns` | ≤ 250 | 121.0 | 201.6 | 118.8 | 163.3 |
| `pulse.rise_ns`, stretch | ≤ 150 | 121.0 | 201.6, missed | 118.8 | 163.3, missed |
| `pulse.overshoot_pct` | ≤ 5 | 0 | 0 | 0 | 0 |
| `pulse.isat_na` | 0.8 to 1.2 | 0.929 | 0.963 | 0.929 | 0.999 |
| `headroom.margin_mv` | ≥ 50 | 102.1 | 67.1 | 117.8 | 109.7 |
| `supply.rejection_vv` | ≤ 0.1 | 0.058 | 0.094 | 0.087 | 0.036 |
| `startup.settle_us` | ≤ 500 | 37.4 | 31.3 | 34.0 | 32.3 |
| `inject.error_pct` | ≤ 3 | 0.067 | 0.086 | 0.089 | 0.081 |
| `feedback.isat_na` | 0.9 to 1.1 | 0.983 | 0.989 | 0.987 | 0.985 |
| `cf.error_pct` | ≤ 2 | 0.695 | 0.695 | 0.805 | 0.604 |

Loop phase margin in degrees, read at the 0 dB crossings (limit 55 for both rows). No run shows the phase passing -180 degrees above 0 dB.

| Condition | slow_cold_nominal_passives | fast_hot_low_supply | slow_hot_passives_low | fast_cold_passives_high |
|---|---|---|---|---|
| 0 pF, test bus off | 88.8 | 83.1 | 68.1 | 100.3 |
| 10 pF, test bus off | 88.8 | 88.4 | 84.4 | 91.8 |
| 0 pF, test bus on | 85.0 | 79.2 | 64.0 | 96.7 |
| 10 pF, test bus on | 87.4 | 87.4 | 82.8 | 90.7 |
| 0 pF, RST high | 87.0 | 79.8 | 65.5 | 98.5 |
| 10 pF, RST high | 74.4 | 67.2 | 67.0 | 76.1 |

### Earlier run, with the first stage drawn

`make crossings`, started on Thu Dec 24 02:37:26 UTC 2026 and finished at 02:43:04 (5 min 38 s, four runs at a time, while other simulations shared the machine). All 32 runs gave figures and exited with status 0. `kahu_stage1`, `kahu_feedback` and `kahu_cf` are simulated from their extracted layout and every other block from the schematic. The `feedback` and `cf` figures come from the extracted cells.

| Figure | Limit | slow_cold_nominal_passives | fast_hot_low_supply | slow_hot_passives_low | fast_cold_passives_high |
|---|---|---|---|---|---|
| `pulse.gain_mv_fc` | 4.5 to 5.5 | 4.966 | 4.954 | 4.994 | 5.099 |
| `pulse.trim_code` | | 4 | 4 | 7 | 1 |
| `pulse.rise_ns` | ≤ 250 | 121.1 | 201.3 | 118.9 | 163.3 |
| `pulse.rise_ns`, stretch | ≤ 150 | 121.1 | 201.3, missed | 118.9 | 163.3, missed |
| `pulse.overshoot_pct` | ≤ 5 | 0 | 0 | 0 | 0 |
| `pulse.isat_na` | 0.8 to 1.2 | 0.927 | 1.012 | 0.932 | 0.998 |
| `headroom.margin_mv` | ≥ 50 | 102.1 | 67.1 | 117.4 | 109.4 |
| `supply.rejection_vv` | ≤ 0.1 | 0.060 | 0.097 | 0.090 | 0.036 |
| `startup.settle_us` | ≤ 500 | 47.0 | 39.4 | 39.9 | 37.3 |
| `inject.error_pct` | ≤ 3 | 0.198 | 0.272 | 0.316 | 0.202 |
| `feedback.isat_na` | 0.9 to 1.1 | 0.983 | 0.989 | 0.987 | 0.985 |
| `cf.error_pct` | ≤ 2 | 0.695 | 0.695 | 0.805 | 0.604 |

Loop phase margin in degrees (limit 55 for both rows):

| Condition | slow_cold_nominal_passives | fast_hot_low_supply | slow_hot_passives_low | fast_cold_passives_high |
|---|---|---|---|---|
| 0 pF, test bus off | 89.0 | 83.2 | 68.2 | 100.5 |
| 10 pF, test bus off | 88.8 | 88.3 | 84.3 | 91.8 |
| 0 pF, test bus on | 85.2 | 79.2 | 64.1 | 96.8 |
| 10 pF, test bus on | 87.4 | 87.3 | 82.8 | 90.7 |
| 0 pF, RST high | 87.1 | 80.2 | 65.7 | 98.6 |
| 10 pF, RST high | 72.6 | 63.0 | 65.1 | 72.2 |

### Single loop runs that missed

The drawn first stage first missed its own noise row at fast_hot (5.62 nV/√Hz against 5.5), because the NMOS cascodes (32/1) added their flicker at the folding nodes. Longer cascodes cost loop margin, and the loop was rerun at `slow_hot_passives_low` alone, with the first stage as schematic:

| Change | Command | Worst phase margin | Row |
|---|---|---|---|
| NMOS cascodes 96/3 | `signoff sim crossings/kahu_crossings.toml loop --corner slow_hot_passives_low --samples 0` | 51.1 deg (0 pF, test bus on), 52.3 deg with RST high | missed |
| NMOS cascodes 64/2 | the same | 54.6 deg (0 pF, test bus on) | missed |
| NMOS cascodes 64/2, nulling resistor 3 kohm in place of 2.5 kohm | the same | 66.2 deg | met |

The nulling resistor now puts the stage-2 zero lower, which gives the margin back at every corner (`doc/failures.md`). This crossing is kept as a sixth corner of `signoff/kahu.toml` (`crossings/slow_hot_passives_low.toml`), so CI holds every row there.

### First run, before the repairs above

The first run was `make crossings`, started on Thu Dec 24 01:22:19 UTC 2026 and finished at 01:24:50 (2 min 32 s with four runs at a time). All 32 runs gave figures and exited with status 0. Amplifier figures are from the schematic with `kahu_feedback` and `kahu_cf` extracted, and the `feedback` and `cf` figures are from the extracted cells. No binding row was missed. The loop margin at `slow_hot_passives_low` with no sensor (56.4 degrees, test bus on) was the lowest of any run.

| Figure | Limit | slow_cold_nominal_passives | fast_hot_low_supply | slow_hot_passives_low | fast_cold_passives_high |
|---|---|---|---|---|---|
| `pulse.gain_mv_fc` | 4.5 to 5.5 | 4.965 | 4.956 | 4.992 | 5.099 |
| `pulse.trim_code` | | 4 | 4 | 7 | 1 |
| `pulse.rise_ns` | ≤ 250 | 117.7 | 180.8 | 114.8 | 158.9 |
| `pulse.rise_ns`, stretch | ≤ 150 | 117.7 | 180.8, missed | 114.8 | 158.9, missed |
| `pulse.overshoot_pct` | ≤ 5 | 0 | 0 | 0 | 0 |
| `pulse.isat_na` | 0.8 to 1.2 | 0.926 | 1.011 | 0.931 | 0.998 |
| `headroom.margin_mv` | ≥ 50 | 90.7 | 86.6 | 100.3 | 84.5 |
| `supply.rejection_vv` | ≤ 0.1 | 0.059 | 0.082 | 0.086 | 0.039 |
| `startup.settle_us` | ≤ 500 | 46.6 | 39.4 | 39.9 | 37.3 |
| `inject.error_pct` | ≤ 3 | 0.198 | 0.262 | 0.301 | 0.187 |
| `feedback.isat_na` | 0.9 to 1.1 | 0.983 | 0.989 | 0.987 | 0.985 |
| `cf.error_pct` | ≤ 2 | 0.695 | 0.695 | 0.805 | 0.604 |

Loop phase margin in degrees:

| Condition | slow_cold_nominal_passives | fast_hot_low_supply | slow_hot_passives_low | fast_cold_passives_high |
|---|---|---|---|---|
| 0 pF, test bus off | 80.0 | 75.9 | 59.9 | 92.8 |
| 10 pF, test bus off | 87.1 | 87.0 | 83.4 | 89.8 |
| 0 pF, test bus on | 76.5 | 72.1 | 56.4 | 89.1 |
| 10 pF, test bus on | 85.7 | 85.9 | 81.8 | 88.8 |
| 0 pF, RST high | 78.3 | 73.4 | 57.8 | 90.9 |
| 10 pF, RST high | 70.8 | 63.5 | 64.4 | 70.1 |

## Misses and open points

No binding row is missed in the last run and no run failed there. The stretch rise-time row (`rise_stretch`, at most 150 ns) is missed at two crossings, and it gates nothing:

| Run | Corner | Figure | Log line |
|---|---|---|---|
| `kahu` `pulse` | `fast_hot_low_supply` | 201.3 ns | `row rise_stretch, missed on the schematic: 201.316 ns (at most 150) at fast_hot_low_supply` |
| `kahu` `pulse` | `fast_cold_passives_high` | 163.3 ns | `row rise_stretch, missed on the schematic: 163.3 ns (at most 150) at fast_cold_passives_high` |

signoff labels these rows "on the schematic" because most blocks still are. The slowest rise (201 ns) is at `fast_hot_low_supply`, not at a slow corner, so fast silicon at low supply is the rise-time corner of these four. The supply gain there (0.097 V/V) is the closest figure to its limit.

## Resistance check

Sign-off extracts the drawn cells with capacitance only, which cannot show a gate net's series resistance: the earlier drawing of kahu_stage1 joined the INP gates on li from one end, 511 Ω of noise-equivalent gate resistance that put its input noise at 6.18 nV/√Hz at fast_hot. `make rc-check` extracts kahu_stage1 with wire resistance as well (`parasitics = "rc"`, `rccheck/kahu_stage1_rc.toml`), runs the cell's own `stage1` bench at its five corners, reads each gate net's noise-equivalent resistance from that netlist (`python3 -m kahu.gate_resistance`, the mean voltage at a net's gates for a unit current shared equally among them out of its port), and runs `noise` at typical and fast_hot on the amplifier with that netlist in the core (`rccheck/kahu_rc.toml`). Both configurations include their counterpart in `signoff/` and set `patience = 3`, because the resistance network makes each run several times longer. They live outside `signoff/`, so CI never runs them; sign-off stays with capacitance-only extraction.

`make rc-check`, started on Thu Dec 24 18:51:57 UTC 2026 on commit fb18142 (the design of the CI run in the README; the uncommitted changes of that moment were to documents and to the check's own make target and configurations), while the datasheet runs shared the machine:

| Figure | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| `stage1_noise`, nV/√Hz, rc extraction | ≤ 5.5 | 3.77 | 3.56 | 4.03 | 3.60 | 4.39 |
| `stage1_noise`, nV/√Hz, sign-off's capacitance-only extraction (CI run) | ≤ 5.5 | 3.62 | 3.42 | 3.88 | 3.46 | 4.36 |

| Gate net | Noise-equivalent series resistance | Gates |
|---|---|---|
| INP | 12.3 Ω | 72 |
| INN | 12.4 Ω | 72 |

| Figure | Limit | Read |
|---|---|---|
| `noise.enc_e`, amplifier with the rc-extracted first stage | ≤ 300 at typical (stretch), ≤ 350 at every corner (project row), ≤ 450 (specification) | 279.8 e at typical, 326.9 e at fast_hot |

The same figures on sign-off's capacitance-only extraction in the CI run are 268.6 and 324.0 e, so the wires' resistance adds about 11 e at typical and 3 e at fast_hot. Every figure of the check is met. The target's own fast_hot `noise` run was killed by the kernel for memory (its ngspice held 7.7 GB while the datasheet runs shared the machine), so the target ended with a failure; that one run was then made again alone with the same command restricted to fast_hot (`signoff sim rccheck/kahu_rc.toml noise --corner fast_hot -j 1 --out build/rccheck/noise_fast_hot`), which gave the 326.9 e above. Each rc `noise` run needs about 8 GB of memory and about 30 minutes.

History: on the earlier drawing, with the INP gates on li, the same kind of extraction read 511 Ω on INP and 22 Ω on INN, 6.18 nV/√Hz at fast_hot and ENC 367 e at typical (design review, finding 28).
