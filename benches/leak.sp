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
set wr_singlescale
set wr_vecnames

* no leakage, then 300 pA from the settled baseline; read by leak_post.py
tran 1n 4.5u
wrdata leak_none.txt v(out)
alter ileak dc = 300p
tran 1n 4.5u
wrdata leak_300pa.txt v(out)
.endc
.end
