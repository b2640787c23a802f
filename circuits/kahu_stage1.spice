* kahu_stage1: PMOS-input folded cascode, single-ended output

.subckt kahu_stage1 VDD VSS INP INN OUT VBP VBPC VBN VBNC

* tail, 100 units of the 10 uA reference
XTAIL TAILC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=2 ad=145 as=145 pd=1021 ps=1021

* Tail cascode. Without it the tail's channel-length modulation moved the
* pair's sources with VDD, and the pair's gate capacitance coupled that into IN.
XTAILC TAIL VBPC TAILC VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 ad=87 as=87 pd=603 ps=603

* input pair, lvt for headroom at 1.62 V, wide for gm/Id near 13
* Bulks on the tail, in their own n-well, so VDD reaches neither the threshold
* nor the gate capacitance. INP faces the mirror diode, so INP up moves OUT up.
XINP FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 ad=139.2 as=139.2 pd=989 ps=989
XINN FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=960 l=0.5 ad=139.2 as=139.2 pd=989 ps=989

* folding sinks, 560 uA each at gm/Id near 6
* The folding nodes must sit between the sinks' saturation and the pair's,
* about 0.33 to 0.48 V at fast_hot, so the sinks run at a lower Vov than the
* noise alone would pick. L = 8 keeps their flicker down.
XSINKP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=422 l=8 ad=61.2 as=61.2 pd=428 ps=428
XSINKN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=422 l=8 ad=61.2 as=61.2 pd=428 ps=428

* NMOS cascodes, about 60 uA each, L = 1 for their flicker
XCASNP MIRROR VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129
XCASNN OUT VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129

* PMOS cascodes, wide for a low Vdsat at fast_hot
XCASPP MIRROR VBPC TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=17.4 as=17.4 pd=123 ps=123
XCASPN OUT VBPC TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=17.4 as=17.4 pd=123 ps=123

* mirror top sources, lvt and wide so MIRROR stays above the NMOS cascode
* drains at ss, 1.62 V, 0 C
XTOPP TOPP MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=18.6 as=18.6 pd=132 ps=132
XTOPN TOPN MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=18.6 as=18.6 pd=132 ps=132

.ends kahu_stage1
