* kahu power: quiescent supply power at idle
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice

CDET in vref 10p

* static pins, test mode off, trim code 4
VDRIVETEST drive_test_en 0 {vdd}
VDRIVEINJ0 drive_inj0 0 {vdd}
VDRIVEINJ1 drive_inj1 0 {vdd}
VDRIVEINJ2 drive_inj2 0 {vdd}
VDRIVETRIM0 drive_trim0 0 {vdd}
VDRIVETRIM1 drive_trim1 0 {vdd}
VDRIVETRIM2 drive_trim2 0 0
VDRIVERST drive_rst 0 {vdd}
VDRIVEATB drive_atb_en 0 {vdd}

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
