* Made-up cells for the ENC split by device group. kahu_stage1 is written as an
* extraction writes it, with numbered devices and drain and source swapped on some.
.subckt kahu_stage1 VDD VSS INP INN OUT VBP VBPC VBN VBNC
X0 foldp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X1 tail INN foldn tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X2 foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8
X3 VSS VBN foldn VSS sky130_fd_pr__nfet_01v8 w=20 l=8
X4 mirror VBNC foldp VSS sky130_fd_pr__nfet_01v8 w=8 l=2
X5 OUT VBNC foldn VSS sky130_fd_pr__nfet_01v8 w=8 l=2
X6 topp VBPC mirror VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X7 OUT VBPC topn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X8 topp mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
X9 VDD mirror topn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
X10 tailc VBP VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=2
X11 tail VBPC tailc VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
X12 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
C0 INP tail 2.1f
.ends kahu_stage1

.subckt kahu_feedback IN OUT VREF IREP VSS
X0 OUT IREP IN VSS sky130_fd_pr__nfet_01v8 w=1 l=16
X1 IREP IREP VREF VSS sky130_fd_pr__nfet_01v8 w=10 l=16
.ends kahu_feedback

.subckt kahu_bias VDD VBP VBN
XP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2
XR VBN VSS VSS sky130_fd_pr__res_high_po w=1 l=10
.ends kahu_bias

.subckt kahu_stage2 VDD IN OUT
XN OUT IN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends kahu_stage2

.subckt kahu_follower VDD IN OUT
XF VDD IN OUT 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends kahu_follower
