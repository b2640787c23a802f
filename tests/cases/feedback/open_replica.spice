* stand-in for kahu_feedback with the replica left open, so the operating point fails
.subckt kahu_feedback IN OUT VREF IREP VSS
RMF OUT IN 200Meg
.ends kahu_feedback
