* kahu_csa: charge-sensitive amplifier, blocks and estimated wire loads

* The follower output and OUT are one net in the product. kahu_amplifier keeps
* them as two ports so that the loop bench can open that join for its probe.
.subckt kahu_csa VDD VSS IN VREF OUT IBIAS VTEST TEST_EN INJ0 INJ1 INJ2 TRIM0 TRIM1 TRIM2 RST ATB_EN ATB
XAMP VDD VSS IN VREF OUT OUT IBIAS VTEST TEST_EN INJ0 INJ1 INJ2 TRIM0 TRIM1 TRIM2 RST ATB_EN ATB kahu_amplifier
.ends kahu_csa

.subckt kahu_amplifier VDD VSS IN VREF FOLLOW OUT IBIAS VTEST TEST_EN INJ0 INJ1 INJ2 TRIM0 TRIM1 TRIM2 RST ATB_EN ATB

XBIAS VDD VSS IBIAS RST VREF VBP VBN VBNC VBPC VBNF IREP kahu_bias

* signal path, IN on the input that faces the mirror diode
XSTAGE1 VDD VSS IN VREF STAGE1 VBP VBPC VBN VBNC kahu_stage1
XSTAGE2 VDD VSS STAGE1 STAGE2 IBIAS kahu_stage2
XFOLLOW VDD VSS STAGE2 FOLLOW VBNF kahu_follower

* feedback network
XFEEDBACK IN OUT VREF IREP VSS kahu_feedback
XCF IN OUT PLATE0 PLATE1 PLATE2 kahu_cf
XCFSWITCH IN OUT VREF RST TRIM0 TRIM1 TRIM2 PLATE0 PLATE1 PLATE2 VDD VSS kahu_cfswitch

* test path
XINJECT IN VTEST TEST_EN INJ0 INJ1 INJ2 VDD VSS kahu_inject
XTESTBUS OUT ATB ATB_EN VDD VSS kahu_testbus

* estimated wire loads
* kahu_stage1, kahu_feedback and kahu_cf are simulated from their extracted
* layout, which carries the wiring inside them. What stays is the routing
* between blocks: IN from the drawn cells to the injection units, the reset
* switch and the pin, OUT across the feedback cells to the follower and the test
* bus, the stage outputs to the next stage, and the lines from the bias.
CWIN IN VSS 0.2p
CWOUT OUT VSS 0.1p
CWSTAGE1 STAGE1 VSS 10f
CWSTAGE2 STAGE2 VSS 20f
CWREF VREF VSS 0.1p
CWREP IREP VSS 10f
* follower p-well to deep n-well junction
CWELL FOLLOW VDD 0.1p

.ends kahu_amplifier
