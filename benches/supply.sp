* kahu supply: VDD-to-OUT gain from 10 kHz to 1 MHz
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

CDET in vref 10p

.save v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The whole supply carries the ripple, the pin drivers' outputs included.
alter vdd ac = 1
ac dec 20 10k 1meg
wrdata supply.txt v(out)
.endc
.end
