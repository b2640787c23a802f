# Design failures

Each entry is a failure met while bringing the circuit up, with its cause and the fix. Figures are from the schematic at the corner named, run with `signoff sim`.

## Loop oscillated in the first pulse run
The first 30 fC pulse at typical never settled: OUT rang between the rails. The nulling transistor in series with the Miller capacitor (nfet 0.6/0.5 with its gate on VDD) was about 18 kohm, so the left half-plane zero sat at 2.7 MHz, on top of the 2.4 MHz crossover. The loop gain stayed flat at about 8 dB from 1 to 30 MHz and crossed over near 250 MHz. A wider device fixed typical, but see the next entry.

## Crossover at 270 MHz with no sensor
With the nulling device at 4/0.5, the loop gain with no sensor still flattened above 10 MHz and crossed over near 270 MHz with 64 degrees, so the margin rested on poles that move with the corner. At 10/0.5 the gain fell at 20 dB a decade through 1 GHz.

## Oscillation at the slow corners
At ss, 1.62 V the nulling NMOS had only 0.66 V of gate drive and was nearly off. The zero dropped to a few MHz, and the loop crossed over near 190 MHz with a negative margin at slow_cold, while the operating point still looked correct. The nulling device is now a 2.5 kohm high-resistance poly resistor, which does not depend on the supply. Phase margin is 62 to 92 degrees at slow_cold, typical and fast_cold.

## Cascodes in triode at slow_cold
The stage-1 mirror node sits one lvt VSG below VDD. With 64/4 top sources it was at 0.60 V at slow_cold against 0.50 V on the folding node, which left the NMOS cascodes with 0.1 V. The top sources are now 128/4 and the NMOS cascode line is lower, which gives 0.73 V against 0.40 V.

## Replica feed at twice its current
The 1:100 PMOS stage of the replica feed (a 20/2 diode and ten 2/2 devices in series) gave 20 nA instead of 10 nA at typical, so Isat was 2 nA and the pulse decay ran at 9.4 mV/us. A series stack is not an exact long device when its lower members run at small drain voltage. The diode is now 46/2, sized in simulation for 10.3 nA.

## ENC over the limit
The first noise run read 509 e at typical. The split put the folding sinks' flicker first (213 e each, gate 86/4), then their white noise, the input pair and an unexpected 115 e of flicker from the 16/0.5 NMOS cascodes. The tail went from 500 to 700 uA, the pair from 480 to 960 um wide, the sinks to 198/8 and the cascodes to 32/1 at half their current. ENC is now 324 e at typical and 304 to 355 e at the other corners.

## Reset path unstable with 250 kohm
With RST high, the reset path and Cf give the feedback factor a zero at 1/(2 pi R Cf). With 250 kohm that zero was at 3.2 MHz, near the crossover, and the margin with the 10 pF sensor was 47 degrees. At 1 Mohm the zero is at 800 kHz and the margin is 67 degrees at typical.

## Calibration pulse read high with no sensor
The loop bench first calibrated the trim code with its own sensor capacitance. With no sensor a 30 fC pulse in 10 ns briefly overshoots by about 30 mV before the loop settles, and the peak search read that spike as gain, so the bench chose another code than the tester would. The calibration pulse now always uses the 10 pF sensor.

## Start-up without RST
One `startup` run at typical held RST low throughout (`--at reset_hold=0`). OUT then took 130 us to settle within 5 mV, against 23 us with RST held until 20 us after the ramp. The start-up row is met either way at typical, but without RST the result depends on Mf alone, so RST stays part of the power-up sequence.

## No model for the largest MOS capacitors
The 30/30 MOS capacitors first drawn for the bias line filters have no model in the kit's continuous set, and ngspice stopped with an empty netlist. They are now 20/20.

## Replica feed at 2.4 times its current
The first unit-device feed took one 1/2 PMOS off the 10/2 reference diode for 1 µA, and a 400/4 diode onto one 4/4 device for the 1:100 step. Narrow-width effects set the current, not the width ratio: the 1/2 unit gave 1.64 µA, the feed 24 nA and Isat 2.4 nA at typical. The feed is now three 10:1 steps, each mirroring ten equal instances onto one more of the same size, so every ratio holds at equal current density. Isat with exactly the feed then runs from 0.95 to 1.02 nA over the five corners.

## ENC up to 359 e with the pair's well on its tail
Moving the input pair's bulks to the tail removed the body effect but let the tail node's noise reach IN through the pair's gate capacitance. The 140 kohm VBP filter resistor alone then gave 120 e at typical. The VBP and VBN filters are now 1 Mohm with 27 pF (near 6 kHz). The sinks had to run at gm/Id near 6 to fit the folding-node window, which raised their white noise, so the tail went from 700 to 1000 uA. ENC came back to 319 e at typical, and to 312 e after the longer NMOS cascodes below.

## Sinks at 520 uA after widening
Widening the folding sinks from 198/8 to 260/8 to lower their Vdsat raised their current to 520 uA, because VBN still came from the 4.95/8 diode at 10 uA. The VBN diode and every 10 uA copy on VBN now scale with the sinks (7.5/8 against 422/8).

## Supply gain of 0.0997 V/V at fast_hot
With the pair's well on its tail the VDD-to-OUT gain was 0.05 to 0.0997 V/V, right at the 0.1 limit at fast_hot. Half of it came from the tail's channel-length modulation, which moved the tail node, and so the pair's gate capacitance, with VDD. A replacement by an ideal current source halved the gain. The tail now has an lvt cascode on VBPC, and the largest gain over the five corners became 0.086 V/V (slow_hot).

## Start-up latched at a rail
With the slow bias filters and the 10 nA replica feed, the amplifier was not working yet when RST was released 20 us after the supply ramp. IN was left 0.15 V away from VREF, OUT went to a rail and Mf needed milliseconds to bring it back, so `startup` read more than 515 us at both fast corners. While RST is high the filter resistors are now shorted and the replica gets an extra current, and start-up takes 38 to 47 us.

## Filter bypass that never conducted
The first VBP bypass was a PMOS switch. Its source and drain sit near 0.54 V, so with its gate at 0 V it had 0.54 V of gate drive against a threshold near 1 V and never turned on. Both bypass switches are now NMOS, whose gate drive from VDD is 0.8 to 1.2 V.

## Phase margin with RST high down to 43 degrees
A 1 uA replica boost while RST is high put about 100 nA through Mf, whose resistance (260 kohm) in parallel with the 1 Mohm reset path brought the feedback zero near the crossover. `phase_margin_reset` read 43 degrees at fast_hot. The boost is now about 100 nA, and the row reads 61 degrees there.

## Tail in triode at slow_cold after adding its cascode
The first tail cascode (400/0.5) left the tail 40 mV of margin at slow_cold. With the cascode the tail also lost the extra current that channel-length modulation had given it, so more of the sinks' current flowed through the cascode branches, and the mirror tops fell to 42 mV. The cascode is now 600/0.5 and the top device of the PMOS cascode line is 6/4, which leaves every device at least 50 mV.

## First-stage noise row missed at fast_hot
The drawn first stage read 5.62 nV/√Hz at 160 kHz at fast_hot against the 5.5 row, and its schematic 5.60. The NMOS cascodes (32/1) added their flicker at the folding nodes, which the pair's output conductance at L = 0.5 holds at only about 1.5 kohm. At 64/2 the row reads 5.23 on the extracted cell.

## Loop margin at ss with low passives
With the longer cascodes the loop at the crossing of ss transistors with low resistors and capacitors (1.62 V, 70 C) had 54.6 degrees with no sensor and the test bus on, and 51.1 degrees at 96/3. The low MIM corner raises the loop's bandwidth while the slow transistors lower the stage-2 pole. The nulling resistor went from 2.5 to 3 kohm, which moves the stage-2 zero down to where it leads, and the margin there is now 64 degrees. That crossing is now a corner of the main configuration.

## Model output slew-limited by its clamp
The first Verilog-A model clamped the open-loop target at the rails before its one pole. A 3 mV input error asked for hundreds of volts, so the clamped drive charged the pole at (1.2 V - OUT)/tau, about 9 mV/us, and a 30 fC pulse had not peaked 1.5 us later. The model now has a transconductance into its own 1 pF, and the clamp draws the whole drive only once the stage has passed a rail, so it never winds up and never limits the slope inside the swing.

## Model run stopped at a plate edge in d_cosim
With the stage written as a voltage equation on an internal node and OUT as an ideal voltage source, the run around the sequencer stopped with "timestep too small" at a code-7 plate edge, and with a 100 ns largest step Icarus saw time run backwards after a rejected step. The stage is now a current equation with physical conductances, OUT has a 200 ohm output resistance, and the run keeps ngspice's default largest step of 10 ns, as the whole-circuit bench does.

## Exit read hid the reset release
`whole` read the pre-test baseline when `start` rose at 25 us, only 5 us after the power-on reset ended, and OUT 5 us after `done`, also 5 us after a release. Every release of RST lifted OUT by about 10 mV for 30 to 40 us, so the two reads met the same point of the same bump and `exit_step_mv` read 0.08 mV, while OUT stood 8 mV above its settled baseline. Start now comes at 60 us, once the power-on release has settled.

## Loop phase through -180 degrees near 5 kHz
Once the loop bench read the phase over the whole curve, every condition read 0 degrees. With the 10 pF sensor the phase passed -180 degrees at 4.0 and 8.4 kHz (80 and 62 dB of loop gain), and with no sensor it rose through +180 degrees at 31 kHz. The stage-2 load took its gate from the filtered VBP line, and its gate-drain capacitance (about 30 fF against 27 pF) coupled the whole stage-2 swing into that line above the filter's 6 kHz corner. VBP then moved by 2 to 3 times OUT at 1 to 3 kHz and fed the tail, the sinks and the load, which closed a second, lagging path. The load's gate now sits on the reference diode, which holds it at 12 kohm, and VBP moves by less than 1 % of OUT. The phase then dips to -154 degrees at 6.3 kHz with the sensor and -139 degrees at 11 kHz without, which is the dip of the amplifier pole near 1.4 kHz and the feedback pole Rf(Ct + Cf). The stage-2 load's own noise is divided by the first stage's gain, so it needs no filter.

## OUT lifted by 10 mV after every reset release
The replica boost ran whenever RST was high, so each 4 us test reset lifted the replica gate from 0.810 to 0.906 V at typical. After the release the gate fell back over about 10 us, and Mf's channel charge, which follows its gate, came out into IN and OUT: 10.2 mV at the peak and 8.1 mV 5 us after the release. The boost now passes through a switch that a sense device opens once the replica gate is within 50 to 75 mV of its level. The sense device sits on VREF like the replica legs, so its trip point follows them at every corner. After a 4 us reset OUT is now 0.6 mV high 5 us after the release. The boost then had to wait for the sense unit's 10 nA, which comes from the slow 100 nA node, and start-up at slow_cold grew from 47.6 to 62.2 us. The boost now comes from one 10/4 device in place of a 40/8, which takes 280 um2 of gate off that node, and start-up takes 29 to 38 us. The first sense switch was a minimum device, which leaked 1.3 nA at fast_hot while off, so the sense leg counted in `headroom` at -49 mV. At L = 1 it leaks too little to count.

## Phase margin read over the whole curve
The first whole-curve reading took the least distance of the phase from -180 degrees wherever the loop gain was above 0 dB. Once the second path through VBP was gone, that still read 26 degrees at typical with the 10 pF sensor and 15 degrees with RST high, from the dip that the amplifier's pole near 1.4 kHz and the feedback network's pole Rf(Ct + Cf) make at a few kHz, where the loop gain is 45 to 64 dB and the phase never reaches -180 degrees. That dip is the ordinary shape of this loop, not a conditional stability. The bench now reads the margin at the 0 dB crossings and reads 0 when the phase passes -180 degrees anywhere above 0 dB, and its log names the nearest approach.

## No model for a 1440 um device
The first netlist of the wider pair had one 1440/0.5 device a side and a 1400/2 tail. ngspice found no model bin for them: the kit's bins for pfet_01v8 and pfet_01v8_lvt stop near W = 1000 um a device. Each of these is now two equal instances (720/0.5 and 700/2), which the drawn rows split into fingers anyway.

## Rise against phase margin at 1.32 mA
With the new stage 1, C_c = 5 pF and R_z = 3 kohm gave a 133 ns rise at fast_hot but only 59.6 degrees at slow_hot_passives_low with no sensor and the test bus on. R_z = 4 kohm raised that margin to 75 degrees and slowed the rise at fast_hot to 151.7 ns, over the 150 ns stretch row. C_c = 4.5 pF with R_z = 4 kohm gave 142.3 ns at fast_hot and at least 72.3 degrees on the schematic (`signoff sim signoff/kahu.toml pulse loop --schematic --samples 0`), but 154.5 ns on the extracted core, where the drawn first stage adds its folding-node capacitance. C_c is now 4 pF: 135.4 ns at fast_hot and at least 66.0 degrees (RST low) and 66.5 degrees (RST high) on the extracted core. The plan kept C_c at 5 pF; the extra G_m1 is not enough for that at fast_hot.

## Folding nodes follow the sinks, not a fixed 0.36 V
The plan asked for folding nodes at 0.36 V +/- 20 mV at every corner. A VBNC line made of a sink replica in triode under a cascode replica, both referred to VSS, puts them 0.1 V above the sinks' own Vdsat, which itself runs from 0.24 V (slow_cold) to 0.29 V (fast_hot). The folding nodes then sit at 0.34 to 0.41 V (schematic operating points). Holding them at a fixed level would take margin from the sinks exactly where their Vdsat is highest, so the line keeps the tracking, and `headroom` judges every stage-1 device in four states at six corners.

## Triode replica counted by headroom
The first `headroom` run after the new VBNC line read -143 mV at typical, from the sink replica XNSR, which is in triode by design (its drop sets the folding nodes). It is now named beside the top of the PMOS cascode line in `kahu/headroom.py` as a device meant to be in triode.

## PMOS cascodes at 55 mV with the larger tail
With the 1.32 mA tail the PMOS cascodes on the mirror side kept only 55 mV above Vdsat at fast_hot, while the mirror tops had 154 mV. The top device of the PMOS cascode line (XPCT) went from 6/4 to 7/4, which moves VBPC and shares the drop: the least margin of tail, cascodes and tops is now about 80 mV at every corner (schematic operating points).

## p+ implant gap between the guard ring and the NMOS block
The first drawing of the closed guard ring around the pair's well left 0.25 um of psdm gap to the NMOS block's tap ring below it (psdm.1 asks 0.38 um). Both rings are VSS taps, so one implant now covers the gap.

## VDD-to-OUT gain of 0.106 V/V at fast_hot on the extracted core
The first full run of the new core read 0.106 V/V at fast_hot (158 kHz) against the 0.1 V/V project row; the schematic had read 0.077. Driving the ripple into one block's supply at a time showed that the bias block and stage 1 together gave 0.22 V/V and stage 2 0.14 V/V, partly cancelling. Within the first pair, VBP followed VDD to within 0.16 %, and the 1.32 mA tail (about 10.6 mS) turned that into a ripple current that moved the tail node by 2.1 mV/V and both folding nodes with it. A VBP held on VDD by an ideal 1 nF brought the gain to 0.074. The VBP filter now has 24 units (81 pF) to VDD in place of 8, and the gain reads 0.088 at fast_hot on the extracted core.

## CI past 30 minutes
The first CI run of the new core took 2233 s in `signoff run`: 1438 s of rows and 756 s of planted faults. The drawn first stage has 472 devices, each finger one BSIM instance, and every bench slowed by about half; the Miller fault's loop runs oscillate and took 130 s each. The runs now spend less time where nothing is read: `isat_ibias` comes from a deck with the measurement pulse only (`benches/decay.sp`), the calibration pulse of `pulse` and `loop` comes 1 us into a 2.5 us run instead of 3 us into 4.5 or 6.5 us (the same codes, gains and margins to five digits at three corners), and the tail cascode and mirror tops have fingers twice as wide (72 fewer devices).

## Histogram run stopped on the noise source
`make histogram` on this design stopped at 1.2 ms: ngspice gave up with "timestep too small" on the branch of the seeded noise source, a piecewise-linear voltage stepping into a small capacitor on IN, in the model run around the sequencer. The same run on the design before it finished (285.5 e of read width). The model's parameters moved with the new core (gain-bandwidth 216 MHz at typical against 142 MHz); why the solver fails at that step was not traced. Not repaired yet: the model's rows in CI (`model_gain`, `sequencer_bench`) do not use the noise source and are met, and the datasheet leaves the histogram out until the run finishes.
