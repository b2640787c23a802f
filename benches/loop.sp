* kahu loop: phase and gain margins by Tian's probe at the follower output
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice

.param cdet=10p atb=0 rst=0

* sensor and its calibration pulse
CDET in vref {cdet}
ISENSOR in vref pulse(0 3u 1u 1n 1n 9n 1)

* amplifier with its follower output opened for the probe
XDUT vdd_ip 0 in vref follow out ibias vtest test_en inj0 inj1 inj2 trim0 trim1 trim2 rst atb_en atb kahu_amplifier

* Tian's probe, a voltage source in the join and a current source into OUT
VLOOP follow out dc 0 ac 0
IPROBE 0 out dc 0 ac 0

* static pins, trim code 4 for the calibration pulse
VDRIVETEST drive_test_en 0 {vdd}
VDRIVEINJ0 drive_inj0 0 {vdd}
VDRIVEINJ1 drive_inj1 0 {vdd}
VDRIVEINJ2 drive_inj2 0 {vdd}
VDRIVETRIM0 drive_trim0 0 {vdd}
VDRIVETRIM1 drive_trim1 0 {vdd}
VDRIVETRIM2 drive_trim2 0 0
VDRIVERST drive_rst 0 {vdd}
VDRIVEATB drive_atb_en 0 {vdd*(1-atb)}

* RST is applied after the calibration pulse
.csparam reset_drive = {vdd*(1-rst)}

.save v(out) v(vdd) v(follow) i(vloop)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* The trim code changes Cf and so the feedback factor, so the loop is
* judged at the code that the calibration pulse selects. The calibration
* always uses the 10 pF sensor, as the tester does.
let sensor = @cdet[capacitance]
set sensor = $&sensor
alter cdet = 10p
* The run starts from the operating point, so the base is flat from the start;
* the pulse comes at 1 us.
tran 1n 2.5u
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

* voltage injection, then current injection, combined by loop_post.py
alter cdet = $sensor
alter vdriverst dc = $&reset_drive
alter isensor dc = 0
alter @isensor[pulse] = [ 0 0 1u 1n 1n 9n 1 ]
alter vloop ac = 1
ac dec 40 100 1g
wrdata loop_voltage.txt v(follow) v(out)
alter vloop ac = 0
alter iprobe ac = 1
ac dec 40 100 1g
wrdata loop_current.txt i(vloop)
.endc
.end
