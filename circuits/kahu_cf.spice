* kahu_cf: feedback capacitor, main plate and three trim units

.subckt kahu_cf IN OUT B0 B1 B2

* top plates on IN, bottom plates on the low-impedance side
* Main plate 160 fF, so code 4 gives 200 fF. Cap high then trims at code 1
* with room for the wiring, which only adds, and cap low ends at code 7.
XMAIN IN OUT sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* trim units 10, 20 and 40 fF
XTRIM0 IN B0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTRIM1 IN B1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XTRIM2 IN B2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

.ends kahu_cf
