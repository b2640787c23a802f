* pulse probe: Mf's current lines of pulse.sp on a kahu_feedback of two devices
.include fake_kit.spice
.include cells.spice
VIN in 0 0.3
VOUT out 0 pwl(0 0.3 1u 0.8)
VIREP irep 0 1.0
VREF vref 0 0.3
XFEEDBACK in out vref irep 0 kahu_feedback
