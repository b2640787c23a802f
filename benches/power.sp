* kahu power: quiescent supply power at idle
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

CDET in vref 10p

.save v(vdd) i(vsupplyip)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A failed operating point would leave latches undecided, so the current
* is taken from a transient, read by power_post.py.
tran 10n 5u
wrdata power.txt v(vdd) i(vsupplyip)
.endc
.end
