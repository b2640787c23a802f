* Extracted-style cells: numbered devices, continuation lines, comments, parasitics, nested cells
.subckt probe_pair VDD VSS A B
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58
+ w=4 l=1
X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ mirror output
.ends probe_pair

.subckt probe_shunt VDD A B
X0 A VDD B VDD sky130_fd_pr__pfet_01v8 w=2 l=2
.ends probe_shunt

.subckt kahu_stage2 VDD VSS IN OUT VBP
X12 a_n120_40# VBP VDD VDD sky130_fd_pr__pfet_01v8 w = 10 l = 2
X13 OUT IN VSS VSS
+ sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 VDD VSS a_n120_40# OUT probe_pair
X4 VDD VDD VDD probe_shunt
XCC OUT CCTOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZ IN CCTOP VSS sky130_fd_pr__res_high_po w=1 l=6.8
C0 OUT VSS 1.2f
.ends kahu_stage2

.subckt probe_other VDD VSS
X0 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends probe_other
