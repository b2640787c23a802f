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
set wr_singlescale
set wr_vecnames

* At the default reltol the steps carry up to 0.2 % of integration noise.
option reltol=1e-4
tran 5n $&tstop 0 50n
linearize v(out)
wrdata inject.txt v(out)
.endc
.end
