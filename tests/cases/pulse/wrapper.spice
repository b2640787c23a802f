* kahu_feedback two levels down, as in the amplifier
.subckt probe_amplifier IN OUT VREF IREP VSS
XFEEDBACK IN OUT VREF IREP VSS kahu_feedback
.ends probe_amplifier
XDUT in out vref irep 0 probe_amplifier
