* kahu power: quiescent supply power at idle
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

CDET in vref 10p

* the top of IBIAS's range
.csparam ibias_top = {1.05*ibias_level}

.save v(vdd) i(vsupplyip)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A failed operating point would leave latches undecided, so the current
* is taken from a transient, read by power_post.py. The row's figure is at
* the top of IBIAS's range, 10.5 uA; the nominal 10 uA and the top of both
* IBIAS and VDD are printed beside it.
tran 10n 5u
wrdata power_nominal.txt v(vdd) i(vsupplyip)
alter @ibias[dc] = $&ibias_top
tran 10n 5u
wrdata power.txt v(vdd) i(vsupplyip)
alter vdd dc = 1.98
tran 10n 5u
wrdata power_supply_max.txt v(vdd) i(vsupplyip)
.endc
.end
