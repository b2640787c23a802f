* kahu linearity: 10 to 60 fC at the trimmed code
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

* sensor, 10 ns charge pulse pulled out of IN at 3 us
CDET in vref 10p
ISENSOR in vref pulse(0 3u 3u 1n 1n 9n 1)

.save v(out) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* calibration pulse of 30 fC at code 4, nearest code to 5 mV/fC
tran 1n 4.5u
meas tran base4 avg v(out) from=2.8u to=2.99u
meas tran peak4 max v(out) from=3u to=4.5u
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

* one run a charge, so every pulse starts from the settled baseline
foreach charge 10 20 30 40 50 60
  let amplitude = $charge*1e-15/10e-9
  alter @isensor[pulse] = [ 0 $&amplitude 3u 1n 1n 9n 1 ]
  tran 1n 4.5u
  wrdata linearity_{$charge}fc.txt v(out)
end
.endc
.end
