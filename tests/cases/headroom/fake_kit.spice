* Stand-ins for the kit's MOS subcircuits: default BSIM4 devices under the kit's names
.model probe_nmos nmos level=54
.model probe_pmos pmos level=54

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Msky130_fd_pr__nfet_01v8 d g s b probe_nmos w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
Msky130_fd_pr__pfet_01v8_lvt d g s b probe_pmos w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8_lvt
