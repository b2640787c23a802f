* kahu startup: power-up to settled output and replica bias
.include $ROOT/circuits/kahu_csa.spice

.param reset_hold=1

* supply and bias current ramp in 10 us
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VSUPPLYIP vdd vdd_ip 0
VREFSOURCE vref_source 0 0.3
RREF vref_source vref 100
VTESTSOURCE vtest_source 0 0.85
RTEST vtest_source vtest 100
IBIAS ibias 0 dc 10u pwl(0 0 10u 10u)
RBIAS ibias 0 10Meg
CLOAD out 0 1p
CATB atb 0 5p

* sensor, 30 fC at 520 us to read Isat from the decay
CDET in vref 10p
ISENSOR in vref pulse(0 3u 520u 1n 1n 9n 1)

* pins behind kit inverters, drive nodes carry the inverse
XDRIVETEST drive_test_en 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_2
XDRIVEINJ0 drive_inj0 0 0 vdd vdd inj0 sky130_fd_sc_hd__inv_2
XDRIVEINJ1 drive_inj1 0 0 vdd vdd inj1 sky130_fd_sc_hd__inv_2
XDRIVEINJ2 drive_inj2 0 0 vdd vdd inj2 sky130_fd_sc_hd__inv_2
XDRIVETRIM0 drive_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
XDRIVETRIM1 drive_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
XDRIVETRIM2 drive_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
XDRIVERST drive_rst 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
XDRIVEATB drive_atb_en 0 0 vdd vdd atb_en sky130_fd_sc_hd__inv_2
VDRIVETEST drive_test_en vdd 0
VDRIVEINJ0 drive_inj0 vdd 0
VDRIVEINJ1 drive_inj1 vdd 0
VDRIVEINJ2 drive_inj2 vdd 0
VDRIVETRIM0 drive_trim0 vdd 0
VDRIVETRIM1 drive_trim1 vdd 0
VDRIVETRIM2 drive_trim2 0 0
VDRIVEATB drive_atb_en vdd 0

* RST asserted through the ramp and until 30 us, or never with reset_hold = 0
VDRIVERST drive_rst 0 dc {vdd} pwl(0 0 10u {vdd*(1-reset_hold)} 30u {vdd*(1-reset_hold)} 30.01u {vdd})

XDUT vdd_ip 0 in vref out out ibias vtest test_en inj0 inj1 inj2 trim0 trim1 trim2 rst atb_en atb kahu_amplifier

.save v(out) v(xdut.irep)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final values from the operating point at full supply, read by startup_post.py
op
wrdata startup_final.txt v(out) v(xdut.irep)

tran 20n 540u uic
wrdata startup.txt v(out) v(xdut.irep)
.endc
.end
