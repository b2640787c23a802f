* stand-in for kahu_feedback whose replica returns to VSS, so its gate sits near 0.1 V
.subckt kahu_feedback IN OUT VREF IREP VSS
VSENSE IREP GATE 0
RREPLICA GATE VSS 10Meg
FMF OUT IN VSENSE {share}
.ends kahu_feedback
