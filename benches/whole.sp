kahu-charge whole circuit through the test sequence

.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_sensor.spice

* schedule
* The sequencer wrapper runs DIVIDE = 10 (1 us ticks), CLEAR = 4, SETTLE = 200,
* HOLD = 4, REST = 26, PEAK = 5 and PULSES = 1. The deck restates that schedule
* to place the sensor pulses, and the post script fails the run if the sample
* strobes are not where it says. The run ends 11 ticks after the last pulse, so
* it holds the exit reset and the read 5 us after done.
.param tclk = 100n
.param tick = {10*tclk}
.param clear = 4
* The power-on reset ends at 20 us. Start comes 40 us later, once the step
* of that release has died away, so the baseline read at start is a settled one.
.param tstart = 60u
.param tfirst = {tstart + (clear + 200)*tick}
.param period = {30*tick}
.param peak = 5
.param tsensor = {20*tick}
.param treturn = {tick}
.param tstop = {tfirst + 7*period + (clear + 7)*tick}

* copies for the control script
.csparam tclk = {tclk}
.csparam tfirst = {tfirst}
.csparam period = {period}
.csparam peak = {peak}
.csparam tsensor = {tsensor}
.csparam tstop = {tstop}

* sensor
* Each code gets its own charge 20 us after its plate edge, once OUT has come
* back from the plate return, and has it put back 1 us later, after the peak
* read.
Csensor in vref 10p
xsensor1 in vref sensor_charge q={1*qunit} start={tfirst + 0*period + tsensor} back={treturn}
xsensor2 in vref sensor_charge q={2*qunit} start={tfirst + 1*period + tsensor} back={treturn}
xsensor3 in vref sensor_charge q={3*qunit} start={tfirst + 2*period + tsensor} back={treturn}
xsensor4 in vref sensor_charge q={4*qunit} start={tfirst + 3*period + tsensor} back={treturn}
xsensor5 in vref sensor_charge q={5*qunit} start={tfirst + 4*period + tsensor} back={treturn}
xsensor6 in vref sensor_charge q={6*qunit} start={tfirst + 5*period + tsensor} back={treturn}
xsensor7 in vref sensor_charge q={7*qunit} start={tfirst + 6*period + tsensor} back={treturn}

* sequencer inputs
* The clock is a digital oscillator because an analog clock source would put
* four breakpoints in every period and triple the run time. A phase of 180
* degrees puts its rising edges on multiples of tclk. The bridges switch at
* one threshold, because a bridge that passes through the unknown state gives
* Icarus two posedges per edge.
Vclock_control clock_control 0 0
aclock clock_control d_clock clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p
Vreset reset_n 0 pwl(0 0 {10*tclk + tclk/4} 0 {10*tclk + tclk/4 + 1n} {vdd})
Vstart start 0 pwl(0 0 {tstart - tclk/4} 0 {tstart - tclk/4 + 1n} {vdd} {tstart + tclk/4} {vdd} {tstart + tclk/4 + 1n} 0)
abridge_in [reset_n start power_on] [d_reset_n d_start d_power_on] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer
asequencer [d_clock d_reset_n d_start] [d_test_en d_atb_en d_amp_reset d_inj2 d_inj1 d_inj0 d_sample d_busy d_done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/kahu_seq_cosim.vvp"] delay=10p

* amplifier reset
* RST is the power-on reset for the first 20 us ORed with amp_reset, as the
* microcontroller would drive it.
Vpower_on power_on 0 pwl(0 {vdd} 20u {vdd} {20u + 1n} 0)
areset [d_power_on d_amp_reset] d_rst reset_or
.model reset_or d_or rise_delay=10p fall_delay=10p

* pin drivers
* The bridge inverts, because each pin sits behind a kit inverter whose drive
* node carries the inverse of the pin.
abridge_out [d_test_en d_atb_en d_rst d_inj2 d_inj1 d_inj0] [drive_test_en drive_atb_en drive_rst drive_inj2 drive_inj1 drive_inj0] logic_out
.model logic_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p

* strobes for the reads, 0 to 1 V
abridge_strobe [d_start d_sample d_done] [start_seen sample done] logic_strobe
.model logic_strobe dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* trim code 4
VDRIVETRIM2 drive_trim2 0 0
VDRIVETRIM1 drive_trim1 0 {vdd}
VDRIVETRIM0 drive_trim0 0 {vdd}

.control
set num_threads=1
save atb out sample done start_seen

* The 10 ns step also caps the time step. A 0.5 ns cap moves the code 7
* sensor step by under 0.01 mV.
tran 10n $&tstop

* vectors and schedule for whole_post.py, at full precision
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata whole_vectors.txt v(atb) v(out) v(sample) v(done) v(start_seen)
print tclk tfirst period peak tsensor > whole_schedule.txt
.endc

.end
