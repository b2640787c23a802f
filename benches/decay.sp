* kahu decay: Isat from the decay after 30 fC at code 4, for the rows that move IBIAS
* The decay ramp is Isat/Cf and the step is 30 fC/Cf, so Isat comes out nearly
* free of the trim code, and this deck skips the calibration pulse that pulse.sp
* runs. On the extracted core it read 0.6 % under pulse.sp at slow_cold, where
* the trim picks code 0, and the same at typical, where it picks code 4.
* The sensor, the transient and the files are those of pulse.sp.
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
echo "operating point: OUT - VREF $&offset V"
if abs(offset) > 5e-3
  echo "Error: operating point has OUT away from VREF"
  quit 1
end

* measurement at code 4, which kahu_pins.spice holds, read by decay_post.py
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
.endc
.end
