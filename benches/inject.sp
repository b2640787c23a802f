kahu-charge inject: codes 1 to 7 on the injection units, each read against a sensor pulse of the same charge

.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_sensor.spice

* schedule
.param trelease = 20u
.param tfirst = 40u
.param period = 25u
.param hold = 3u
.param tstop = {tfirst + 13*period + 1u}
.param edge1 = {tfirst + 0*period}
.param edge2 = {tfirst + 1*period}
.param edge3 = {tfirst + 2*period}
.param edge4 = {tfirst + 3*period}
.param edge5 = {tfirst + 4*period}
.param edge6 = {tfirst + 5*period}
.param edge7 = {tfirst + 6*period}

.csparam tfirst = {tfirst}
.csparam period = {period}
.csparam tstop = {tstop}

* sensor
* Code c gets its own charge at edge c + 7 periods, put back after the hold
* as the plates are.
Csensor in vref 10p
xsensor1 in vref sensor_charge q={1*qunit} start={edge1 + 7*period} back={hold}
xsensor2 in vref sensor_charge q={2*qunit} start={edge2 + 7*period} back={hold}
xsensor3 in vref sensor_charge q={3*qunit} start={edge3 + 7*period} back={hold}
xsensor4 in vref sensor_charge q={4*qunit} start={edge4 + 7*period} back={hold}
xsensor5 in vref sensor_charge q={5*qunit} start={edge5 + 7*period} back={hold}
xsensor6 in vref sensor_charge q={6*qunit} start={edge6 + 7*period} back={hold}
xsensor7 in vref sensor_charge q={7*qunit} start={edge7 + 7*period} back={hold}

* pin drivers, test mode on throughout, trim code 4, bus off
Vdrivetest drive_test_en 0 0
Vdrivetrim0 drive_trim0 0 {vdd}
Vdrivetrim1 drive_trim1 0 {vdd}
Vdrivetrim2 drive_trim2 0 0
Vdriveatb drive_atb_en 0 {vdd}
Vdriverst drive_rst 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})

* plate drops, bit 0 on codes 1 3 5 7, bit 1 on 2 3 6 7, bit 2 on 4 5 6 7
Vdriveinj0 drive_inj0 0 pwl(0 {vdd}
+ {edge1} {vdd} {edge1 + 1n} 0 {edge1 + hold} 0 {edge1 + hold + 1n} {vdd}
+ {edge3} {vdd} {edge3 + 1n} 0 {edge3 + hold} 0 {edge3 + hold + 1n} {vdd}
+ {edge5} {vdd} {edge5 + 1n} 0 {edge5 + hold} 0 {edge5 + hold + 1n} {vdd}
+ {edge7} {vdd} {edge7 + 1n} 0 {edge7 + hold} 0 {edge7 + hold + 1n} {vdd})
Vdriveinj1 drive_inj1 0 pwl(0 {vdd}
+ {edge2} {vdd} {edge2 + 1n} 0 {edge2 + hold} 0 {edge2 + hold + 1n} {vdd}
+ {edge3} {vdd} {edge3 + 1n} 0 {edge3 + hold} 0 {edge3 + hold + 1n} {vdd}
+ {edge6} {vdd} {edge6 + 1n} 0 {edge6 + hold} 0 {edge6 + hold + 1n} {vdd}
+ {edge7} {vdd} {edge7 + 1n} 0 {edge7 + hold} 0 {edge7 + hold + 1n} {vdd})
Vdriveinj2 drive_inj2 0 pwl(0 {vdd}
+ {edge4} {vdd} {edge4 + 1n} 0 {edge4 + hold} 0 {edge4 + hold + 1n} {vdd}
+ {edge5} {vdd} {edge5 + 1n} 0 {edge5 + hold} 0 {edge5 + hold + 1n} {vdd}
+ {edge6} {vdd} {edge6 + 1n} 0 {edge6 + hold} 0 {edge6 + hold + 1n} {vdd}
+ {edge7} {vdd} {edge7 + 1n} 0 {edge7 + hold} 0 {edge7 + hold + 1n} {vdd})

.save v(out)

.control
set num_threads=1

* At the default reltol the steps carry up to 0.2 % of integration noise.
option reltol=1e-4
tran 5n $&tstop 0 50n
linearize v(out)

* reads on the 5 ns grid
* Every read is checked against the grid, because an index past the end is
* clamped with only a warning.
let points = length(time)
let grid = time[1] - time[0]
let worst = 0
let code = 1
while code <= 7
  let edge = tfirst + (code - 1)*period
  let sense = edge + 7*period
  let reads = vector(4)
  let reads[0] = edge - 0.1u
  let reads[1] = edge + 0.5u
  let reads[2] = sense - 0.1u
  let reads[3] = sense + 0.5u
  let values = vector(4)
  let slot = 0
  while slot < 4
    let at = reads[slot]
    let index = floor(at/grid + 0.5)
    if index < 0
      echo "Error: read at $&at s lies before the run"
      quit 1
    end
    if index > points - 1
      echo "Error: read at $&at s lies after the run"
      quit 1
    end
    if abs(time[index] - at) > grid/4
      echo "Error: read at $&at s is off the output grid"
      quit 1
    end
    let values[slot] = v(out)[index]
    let slot = slot + 1
  end

  let injected = values[1] - values[0]
  let sensed = values[3] - values[2]
  if sensed < 5e-3
    echo "Error: code $&code sensor step $&sensed V is too small to read"
    quit 1
  end
  let error = (injected/sensed - 1)*100
  let injected_mv = injected*1e3
  let sensed_mv = sensed*1e3
  echo "code $&code: injected step $&injected_mv mV, sensor step $&sensed_mv mV, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  let code = code + 1
end

echo "error_pct = $&worst"
.endc
.end
