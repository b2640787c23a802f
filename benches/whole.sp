kahu-charge whole circuit through the test sequence

.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_sensor.spice

* schedule
* The sequencer wrapper runs DIVIDE = 10 (1 us ticks), SETTLE = 200, HOLD = 4,
* REST = 26, PEAK = 5 and PULSES = 1. The deck restates that schedule to place
* the sensor pulses, and the control script fails the run if the sample
* strobes are not where it says.
.param tclk = 100n
.param tick = {10*tclk}
.param tstart = 25u
.param tfirst = {tstart + 200*tick}
.param period = {30*tick}
.param peak = 5
.param tsensor = {20*tick}
.param treturn = {tick}
.param tstop = {tfirst + 6*period + tsensor + 2*tick}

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
abridge_in [reset_n start] [d_reset_n d_start] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer
asequencer [d_clock d_reset_n d_start] [d_test_en d_atb_en d_inj2 d_inj1 d_inj0 d_sample d_busy d_done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/kahu_seq_cosim.vvp"] delay=10p

* pin drivers
* The bridge inverts, because each pin sits behind a kit inverter whose drive
* node carries the inverse of the pin.
abridge_out [d_test_en d_atb_en d_inj2 d_inj1 d_inj0] [drive_test_en drive_atb_en drive_inj2 drive_inj1 drive_inj0] logic_out
.model logic_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p

* strobe for the reads
abridge_sample [d_sample] [sample] logic_strobe
.model logic_strobe dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* reset held for the first 20 us, trim code 4
VDRIVERST drive_rst 0 pwl(0 0 20u 0 {20u + 1n} {vdd})
VDRIVETRIM2 drive_trim2 0 0
VDRIVETRIM1 drive_trim1 0 {vdd}
VDRIVETRIM0 drive_trim0 0 {vdd}

.control
set num_threads=1
save atb sample

* The 10 ns step also caps the time step. A 0.5 ns cap moves the code 7
* sensor step by under 0.01 mV.
tran 10n $&tstop

* reads per code
* Every measure starts from an impossible value and is checked after, because
* a failed meas keeps whatever the name held before. The printed results of
* meas are sent to /dev/null to keep them out of the figures.
let missing = 0
let worst = 0
let code = 1
while code <= 7
  let edge = tfirst + (code - 1)*period
  let base_rise = 2*code - 1
  let peak_rise = 2*code
  let sensor_base_time = edge + tsensor - tclk
  let sensor_peak_time = edge + tsensor + peak*tclk

  let base_time = -1
  let peak_time = -1
  let inject_base = -1
  let inject_peak = -1
  let sensor_base = -1
  let sensor_peak = -1
  meas tran base_time when v(sample)=0.5 rise=$&base_rise > /dev/null
  meas tran peak_time when v(sample)=0.5 rise=$&peak_rise > /dev/null
  meas tran inject_base find v(atb) when v(sample)=0.5 rise=$&base_rise > /dev/null
  meas tran inject_peak find v(atb) when v(sample)=0.5 rise=$&peak_rise > /dev/null
  meas tran sensor_base find v(atb) at=sensor_base_time > /dev/null
  meas tran sensor_peak find v(atb) at=sensor_peak_time > /dev/null

  if base_time < 0 or peak_time < 0 or inject_base < -0.5 or inject_peak < -0.5 or sensor_base < -0.5 or sensor_peak < -0.5
    echo "code $&code: a read is missing"
    let missing = missing + 1
  else
    if abs(base_time - (edge - tclk)) > tclk/4 or abs(peak_time - (edge + peak*tclk)) > tclk/4
      echo "code $&code: sample strobes at $&base_time s and $&peak_time s, off the schedule"
      let missing = missing + 1
    else
      let inject_step = inject_peak - inject_base
      let sensor_step = sensor_peak - sensor_base
      if sensor_step <= 0
        echo "code $&code: no sensor step"
        let missing = missing + 1
      else
        let error = (inject_step/sensor_step - 1)*100
        if abs(error) > worst
          let worst = abs(error)
        end
        let inject_mv = floor(inject_step*1e5 + 0.5)/100
        let sensor_mv = floor(sensor_step*1e5 + 0.5)/100
        let error_rounded = floor(error*1e3 + 0.5)/1e3
        echo "code $&code: inject $&inject_mv mV, sensor $&sensor_mv mV, error $&error_rounded %"
      end
    end
  end
  let code = code + 1
end

if missing = 0
  let error_pct = worst
  print error_pct
else
  echo "whole: no figure, $&missing of 7 codes not read"
end
.endc

.end
