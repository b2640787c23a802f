* ENC groups: the made-up cells in an amplifier two levels down
.include cells.spice
.subckt probe_amplifier VDD IN VREF OUT
XBIAS VDD VBP VBN kahu_bias
XSTAGE1 VDD 0 IN VREF STAGE1 VBP VBPC VBN VBNC kahu_stage1
XSTAGE2 VDD STAGE1 STAGE2 kahu_stage2
XFOLLOW VDD STAGE2 OUT kahu_follower
XFEEDBACK IN OUT VREF IREP 0 kahu_feedback
.ends probe_amplifier
XDUT vdd in vref out probe_amplifier
RREF vref 0 100
.control
noise v(out) iin dec 40 1 1g 1
.endc
.end
