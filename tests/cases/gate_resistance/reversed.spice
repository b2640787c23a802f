* Made-up extracted netlist: the nets of ladder.spice with their values
* swapped and listed in the other order. INN is the two-segment line of 40 ohm
* segments (R_eff 50 ohm) and INP one gate behind 10 ohm.
.subckt cell INN INP TAIL FOLD
X2 FOLD INP__n1 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X0 FOLD INN__n1 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X1 FOLD INN__n2 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
R2 INP__n1 INP 10
R1 INN__n2 INN__n1 40
R0 INN__n1 INN 40
.ends
