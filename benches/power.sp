* kahu power: quiescent supply power at idle
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

CDET in vref 10p

.save v(vdd) i(vsupplyip) v(ibias)

.control
set num_threads=1

* A failed operating point would leave latches undecided, so the current
* is taken from a transient.
tran 10n 5u
meas tran supply avg v(vdd) from=2u to=5u
meas tran current avg i(vsupplyip) from=2u to=5u
let power = supply*current*1e3
echo "power_mw = $&power"
.endc
.end
