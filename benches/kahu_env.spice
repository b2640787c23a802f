* kahu_env: supply, references, loads and pin drivers around the amplifier

VDD vdd 0 {vdd}
* supply of the IP alone, apart from the pin drivers
VSUPPLYIP vdd vdd_ip 0
VREFSOURCE vref_source 0 0.3
RREF vref_source vref 100
.param vtest_level = 0.85
VTESTSOURCE vtest_source 0 {vtest_level}
RTEST vtest_source vtest 100
* IBIAS is specified as 10 uA +/- 5 %; rows move it through ibias_level.
.param ibias_level = 10u
IBIAS ibias 0 {ibias_level}
RBIAS ibias 0 10Meg

* next stage and test bus pad
CLOAD out 0 1p
CATB atb 0 5p

* Each digital pin is driven by a kit inverter, so its drive node carries the
* inverse of the pin. Every deck sets the drive_* nodes.
XDRIVETEST drive_test_en 0 0 vdd vdd test_en sky130_fd_sc_hd__inv_2
XDRIVEINJ0 drive_inj0 0 0 vdd vdd inj0 sky130_fd_sc_hd__inv_2
XDRIVEINJ1 drive_inj1 0 0 vdd vdd inj1 sky130_fd_sc_hd__inv_2
XDRIVEINJ2 drive_inj2 0 0 vdd vdd inj2 sky130_fd_sc_hd__inv_2
XDRIVETRIM0 drive_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
XDRIVETRIM1 drive_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
XDRIVETRIM2 drive_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
XDRIVERST drive_rst 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
XDRIVEATB drive_atb_en 0 0 vdd vdd atb_en sky130_fd_sc_hd__inv_2
