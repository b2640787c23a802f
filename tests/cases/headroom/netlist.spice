* headroom probe block: a sink, a load, a MOS capacitor and a device held off
.subckt probe_block VDD VSS IN OUT VB OFF
XSINK OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XLOAD OUT VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XCAP VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20
XOFF OUT OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends probe_block
