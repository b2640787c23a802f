* stand-in for kahu_feedback: Mf carries a set share of the replica current
.subckt kahu_feedback IN OUT VREF IREP VSS
VSENSE IREP GATE 0
RREPLICA GATE VREF {replica}
FMF OUT IN VSENSE {share}
.ends kahu_feedback
