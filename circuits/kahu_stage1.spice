* kahu_stage1: PMOS-input folded cascode, single-ended output

.subckt kahu_stage1 VDD VSS INP INN OUT VBP VBPC VBN VBNC

* Tail, 1.32 mA (132 times the 10 uA reference at typical), for a G_m1 of
* 9.0 mS at typical and 8.0 mS at fast_hot. Two halves of 700 um because the
* kit's model bins stop near W = 1000 um; L = 2 for matching to the mirror.
XTAIL1 TAILC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=2 ad=101.5 as=101.5 pd=729 ps=729
XTAIL2 TAILC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=2 ad=101.5 as=101.5 pd=729 ps=729

* Tail cascode. Without it the tail's channel-length modulation moved the
* pair's sources with VDD, and the pair's gate capacitance coupled that into IN.
* W = 840 keeps its Vdsat near 0.15 V at 1.32 mA.
XTAILC TAIL VBPC TAILC VDD sky130_fd_pr__pfet_01v8_lvt w=840 l=0.5 ad=121.8 as=121.8 pd=843 ps=843

* Input pair, lvt for headroom at 1.62 V, W = 1440 um a side for gm/Id of
* 13.7 at typical and 12.0 at fast_hot (660 uA a side). Each side is two
* devices of 720 um, inside the kit's model bins; L = 0.5 for gate capacitance.
* Bulks on the tail, in their own n-well, so VDD reaches neither the threshold
* nor the gate capacitance. INP faces the mirror diode, so INP up moves OUT up.
XINP1 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 ad=104.4 as=104.4 pd=749 ps=749
XINP2 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 ad=104.4 as=104.4 pd=749 ps=749
XINN1 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 ad=104.4 as=104.4 pd=749 ps=749
XINN2 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 ad=104.4 as=104.4 pd=749 ps=749

* Folding sinks, 735 uA each at gm/Id near 6.5 (Vdsat 0.26 V at typical).
* They set stage 1's noise: L = 12 for their flicker, and W = 830 keeps
* the Vdsat of the L = 8 sinks they replace. The folding nodes sit between the
* sinks' saturation and the pair's, 0.34 V (slow_cold) to 0.41 V (fast_hot).
XSINKP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=830 l=12 ad=120.35 as=120.35 pd=837 ps=837
XSINKN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=830 l=12 ad=120.35 as=120.35 pd=837 ps=837

* NMOS cascodes, about 73 uA each (sink current less the pair's side),
* L = 2 so their Vth tracks the cascode replica in the VBNC line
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
