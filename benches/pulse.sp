* kahu pulse: 30 fC with the trim procedure, gain, rise and overshoot
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

.param charge=30f

* sensor, 10 ns charge pulse pulled out of IN at 3 us
CDET in vref 10p
ISENSOR in vref pulse(0 {charge/10n} 3u 1n 1n 9n 1)

.save v(out) v(vref) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Mf's own current. An extracted kahu_feedback numbers its devices, so a
* script finds the ones on its IN port in this run's netlist.
shell python3 $ROOT/benches/pulse_feedback.py feedback_port.cir cells.spice run.sp
source feedback_port.cir
if $?feedback_into = 0
  echo "Error: the vectors of Mf's current are not known"
  quit 1
end
save $feedback_into $feedback_out_of

* loop polarity, OUT must settle on VREF
op
let offset = v(out) - v(vref)
let supply = v(vdd)
set supply = $&supply
echo "operating point: OUT - VREF $&offset V"
if abs(offset) > 5e-3
  echo "Error: operating point has OUT away from VREF"
  quit 1
end

* calibration pulse at code 4, 1 us into a short run, which starts from the
* operating point, so the base is flat from the start
let amplitude = 30e-15/10e-9
alter @isensor[pulse] = [ 0 $&amplitude 1u 1n 1n 9n 1 ]
tran 1n 2.5u
linearize v(out)
meas tran base4 avg v(out) from=0.8u to=0.99u
meas tran peak4 max v(out) from=1u to=2.5u
let cf4 = 30e-15/(peak4 - base4)
* Code 4 is 20 units, and a trim step is one unit (8.2 fF at cap low and
* 12.2 fF at cap high), so the nominal 10 fF scales with the measured cf4.
let trim_step = 10e-15*cf4/200e-15
let code = floor(4 + (200e-15 - cf4)/trim_step + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
let bit2 = floor(code/4)
let bit1 = floor((code - 4*bit2)/2)
let bit0 = code - 4*bit2 - 2*bit1
let level0 = $supply*(1 - bit0)
let level1 = $supply*(1 - bit1)
let level2 = $supply*(1 - bit2)
alter vdrivetrim0 dc = $&level0
alter vdrivetrim1 dc = $&level1
alter vdrivetrim2 dc = $&level2
set code = $&code
echo "calibration: trim code $code"

* the sensor pulse back at 3 us, where the deck places it (a vector belongs to
* the plot it was made in, so the amplitude is made again here)
let amplitude = 30e-15/10e-9
alter @isensor[pulse] = [ 0 $&amplitude 3u 1n 1n 9n 1 ]

* measurement at the chosen code, read by pulse_post.py
tran 1n 6.5u
let mf_current = 0*time
foreach vector $feedback_into
  let mf_current = mf_current + $vector
end
foreach vector $feedback_out_of
  let mf_current = mf_current - $vector
end
wrdata pulse_feedback.txt mf_current
linearize v(out)
wrdata pulse.txt v(out)
echo "trim_code = $code"
.endc
.end
