* kahu leak: baseline and gain with 300 pA of sensor leakage
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

* sensor with its leakage, 30 fC at 3 us
CDET in vref 10p
ILEAK in vref 0
ISENSOR in vref pulse(0 3u 3u 1n 1n 9n 1)

.save v(out)

.control
set num_threads=1

* no leakage
tran 1n 4.5u
meas tran base0 avg v(out) from=2.8u to=2.99u
meas tran peak0 max v(out) from=3u to=4.5u
let step0 = peak0 - base0
set base0 = $&base0
set step0 = $&step0

* 300 pA, the operating point is the settled baseline
alter ileak dc = 300p
tran 1n 4.5u
meas tran base1 avg v(out) from=2.8u to=2.99u
meas tran peak1 max v(out) from=3u to=4.5u
let step1 = peak1 - base1

let shift = (base1 - $base0)*1e3
let change = abs(step1/$step0 - 1)*100
echo "steps: $step0 V without leakage, $&step1 V with 300 pA"
echo "baseline_shift_mv = $&shift"
echo "gain_change_pct = $&change"
.endc
.end
