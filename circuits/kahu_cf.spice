* kahu_cf: feedback capacitor of 23 injection units

.subckt kahu_cf IN OUT B0 B1 B2

* Every unit is the 2.09 um square of kahu_inject, top plate on IN. Code 4 is
* exactly 20 units, so an injected code n steps OUT by n*VTEST/(16 + TRIM)
* at every cap corner.

* main plate, 16 units
XMAIN1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN2 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN3 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN4 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN5 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN6 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN7 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN8 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN9 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN10 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN11 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN12 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN13 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN14 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN15 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XMAIN16 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* trim bit 0, one unit
XTRIM0 IN B0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* trim bit 1, two units
XTRIM1A IN B1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTRIM1B IN B1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* trim bit 2, four units
XTRIM2A IN B2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTRIM2B IN B2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTRIM2C IN B2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTRIM2D IN B2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

.ends kahu_cf
