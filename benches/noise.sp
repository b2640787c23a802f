* kahu noise: output noise and the complex transfer for ENC
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

* sensor, no leakage, and the unit AC charge source pulling out of IN
.param cdet=10p
CDET in vref {cdet}
IIN in vref dc 0 ac 1

.control
set num_threads=1

* The last argument asks for a summary per device, which adds one vector per
* noise generator for the split by source.
noise v(out) iin dec 40 1 1g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_contrib.txt all
unset wr_singlescale
unset wr_vecnames

* same grid, complex transfer for the shaped signal
ac dec 40 1 1g
wrdata transfer.txt v(out)
.endc
.end
