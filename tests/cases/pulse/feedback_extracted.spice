* kahu_feedback as an extraction writes it: numbered devices, Mf's units with
* drain and source in either order, a replica leg, a dummy and parasitics
.subckt kahu_feedback IN OUT VREF IREP VSS
X0 OUT IREP mf_1 VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=4
X1 mf_2 IREP mf_1 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=4
X2 IN IREP mf_2 VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28
+ w=1 l=4
X3 IREP IREP rep_1 VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=4
X4 rep_1 IREP VREF VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=4
X5 IN VSS IN VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=4
C0 IN OUT 0.12f
C1 IN VSS 1.6f
.ends kahu_feedback
