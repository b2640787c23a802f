* kahu_stage2: common-source gain stage with Miller compensation

.subckt kahu_stage2 VDD VSS IN OUT VBP

* load, 10 units of the 10 uA reference
* The gate sits on the reference diode, not on the filtered VBP line. The drain
* carries the whole output swing, and through the gate-drain capacitance it
* moved the filtered line above its corner, which closed a second path
* around the loop and took the phase through -180 degrees between 4 and 8 kHz.
XLOAD OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 ad=14.5 as=14.5 pd=103 ps=103

* gain device, Vov near 0.3 V lifts IN for the stage-1 cascodes
XGAIN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor, 4 pF (44.6 um square at 2 fF/um2): with G_m1 of 8 mS at
* fast_hot the 10 pF rise stays under 150 ns on the extracted core, where the
* drawn first stage's folding-node capacitance slows it; at 4.5 pF it read
* 154.5 ns there
XCC CCTOP OUT sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* nulling resistor, 4 kohm of poly, above 1/gm of the gain device so the
* zero leads in the left half-plane. A triode NMOS with its gate on VDD nearly
* turned off at 1.62 V and put the zero near 10 MHz. At 2.5 kohm the margin
* with no sensor was 54.6 degrees at ss with low passives, 1.62 V and 70 C.
XRZ IN CCTOP VSS sky130_fd_pr__res_high_po w=1 l=11.3

.ends kahu_stage2
