* kahu_feedback with one device into IN and one out of it, each drain current
* also read by a source in series
.subckt kahu_feedback IN OUT VREF IREP VSS
XA a IREP IN VSS sky130_fd_pr__nfet_01v8 w=1 l=1
VA OUT a 0
XB IN IREP b VSS sky130_fd_pr__nfet_01v8 w=2 l=1
VB b VSS 0
.ends kahu_feedback
