* Stand-in for the kit's NMOS subcircuit: a default BSIM4 device under the kit's name
.model probe_nmos nmos level=54

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Msky130_fd_pr__nfet_01v8 d g s b probe_nmos w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8
