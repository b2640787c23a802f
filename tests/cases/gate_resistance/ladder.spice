* Made-up extracted netlist: INP is a line of two 10 ohm segments from its
* port with a gate at each node, and INN one gate behind 40 ohm. R_eff of INP
* is (1/4)(10 + 10 + 10 + 20) = 12.5 ohm; of INN, 40 ohm.
.subckt cell INP INN TAIL FOLD
R0 INP INP__n1 10
R1 INP__n1 INP__n2 10
R2 INN INN__n1 40
R3 TAIL FOLD 1000
X0 FOLD INP__n1 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X1 FOLD INP__n2 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X2 FOLD INN__n1 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20
+ l=0.5
.ends
