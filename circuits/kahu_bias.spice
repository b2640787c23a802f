* kahu_bias: IBIAS mirrors, cascode lines, replica feed

.subckt kahu_bias VDD VSS IBIAS RST VREF VBP VBN VBNC VBPC VBNF IREP

* reference diode, 10 uA drawn out of IBIAS
* L = 2 keeps Vov near 0.25 V so the stage-2 load has headroom at 1.62 V
XPREF IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBP line filter, 2 Mohm and 81 pF put the corner near 1 kHz; the larger
* resistor halves its own thermal noise current into the tail's gate
* The tail's current noise reaches IN through the input pair's gate
* capacitance now that the pair's well sits on the tail, so this line must be
* quiet inside the shaper's band. The capacitance to VDD also holds VBP on VDD
* against the tail's gate-drain capacitance: with 27 pF the 1.32 mA tail
* moved its current with VDD ripple enough to take the VDD-to-OUT gain to
* 0.106 V/V at fast_hot on the extracted core. 24 units of 20/20, the largest
* MOS capacitor that the kit's models cover.
XRBP IBIAS VBP VSS sky130_fd_pr__res_high_po w=0.35 l=2150
XCBP1 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP2 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP3 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP4 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP5 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP6 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP7 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP8 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP9 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP10 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP11 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP12 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP13 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP14 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP15 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP16 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP17 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP18 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP19 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP20 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP21 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP22 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP23 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBP24 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 10 uA into the sink diode
XPN VBN_RAW VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one 10 uA unit of the stage-1 sinks, whose 830/12 carry about 740 uA
XNDIODE VBN_RAW VBN_RAW VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=12 ad=3.2625 as=3.2625 pd=23.08 ps=23.08

* VBN line filter, corner near 6 kHz as for VBP
XRBN VBN_RAW VBN VSS sky130_fd_pr__res_high_po w=0.35 l=1075
XCBN1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN4 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN5 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN6 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN7 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBN8 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS cascode line, a replica of one sink under one NMOS cascode, referred
* to VSS, so that the folding nodes follow the sinks' own Vdsat and not the
* pair: 0.34 V at slow_cold to 0.41 V at fast_hot, about 0.1 V above the sinks'
* Vdsat at every corner. 10 uA from a VBP unit.
XPNC VBNC_RAW VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Cascode replica, the stage-1 cascodes' L = 2 at about their current
* density (64 um at 73 uA is 8.8 um at 10 uA; 7 um runs a little denser).
XNCR VBNC_RAW VBNC_RAW NCMID VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Sink replica, the sinks' L = 12 at a third of the diode's width, in triode
* by design with its gate on VBNC_RAW; its drop sets the folding nodes.
XNSR NCMID VBNC_RAW VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=12 ad=1.015 as=1.015 pd=7.58 ps=7.58

* VBNC line filter, 1 Mohm and four 20/20 units (about 13 pF), a corner
* near 12 kHz, so the replica's noise stays out of the cascodes
XRBNC VBNC_RAW VBNC VSS sky130_fd_pr__res_high_po w=0.35 l=1075
XCBNC1 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBNC2 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBNC3 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCBNC4 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS cascode line, a replica of a mirror top (XPCT) above a replica of the
* PMOS cascode (XPCC), each near its own current density, so the line follows
* both devices. XPCT sits at the edge of triode by design. At W = 6 the PMOS
* cascodes kept only 55 mV above Vdsat at fast_hot with the 1.32 mA tail; W = 7
* shares the drop so the least of tail, cascodes and tops is about 80 mV.
XPCT PCMID VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XPCC VBPC VBPC PCMID VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
XNPC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=12 ad=3.2625 as=3.2625 pd=23.08 ps=23.08

* follower sink line, low Vov so OUT can idle at 0.3 V
XPNF VBNF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNFDIODE VBNF VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica feed, three 10:1 steps from 10 uA
* Each step mirrors ten units onto one at the same current density, so its
* ratio holds at every corner and inversion level. A copy of the sink diode
* sets the 10 uA.
XNFEED FEED10U VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.25 l=12 ad=3.2625 as=3.2625 pd=23.08 ps=23.08

* 1 uA step, PMOS units 2/4
XPFEEDA1 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA2 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA3 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA4 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA5 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA6 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA7 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA8 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA9 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA10 FEED10U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFEEDA FEED1U FEED10U VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 100 nA step, NMOS units 2/8
XNFEEDB1 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB2 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB3 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB4 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB5 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB6 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB7 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB8 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB9 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB10 FEED1U FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNFEEDB FEED100N FEED1U VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 nA into the replica, PMOS units 4/8, whose area sets most of the feed's
* mismatch
XPFEEDC1 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC2 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC3 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC4 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC5 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC6 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC7 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC8 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC9 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC10 FEED100N FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFEEDC IREP FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up while RST is asserted
* The filters settle in 27 us and the replica gate in hundreds of us from
* 10 nA, both too slow for the power-on reset. While RST is high the filter
* resistors are shorted, and the replica gets about 65 nA more until its gate
* comes near its working level. A boost on every reset lifted the gate by
* 0.1 V, and Mf's channel charge then lifted OUT by 10 mV for tens of
* microseconds after each release.
XINVR RST VSS VSS VDD VDD RST_B sky130_fd_sc_hd__inv_1
XBUFR RST_B VSS VSS VDD VDD RST_D sky130_fd_sc_hd__inv_1
* VBP sits at 0.31 to 0.78 V, VBN at 0.80 to 0.84 V and VBNC near 1.13 V
* (schematic, corners), where only an NMOS switch conducts. The VBN and
* VBNC switches are lvt: a standard device has 48 kohm at slow_cold on VBN.
XBYPASSP IBIAS RST_D VBP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBYPASSN VBN_RAW RST_D VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBYPASSNC VBNC_RAW RST_D VBNC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Boost of about 65 nA from one short device, whose 40 um2 of gate is an
* eighth of what ten mirror units would hang on the 100 nA node. That node
* charges its gates from 100 nA at power-on, so the boost starts about 5 us
* earlier in the reset. The boost needs no accurate ratio.
XPBOOST BOOST FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* L = 1 on both switches: at minimum length they leaked 0.21 nA into IREP at
* fast_hot while off, 2 % of the feed.
XLIMIT BOOSTON SENSE_B BOOST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBOOST IREP RST_B BOOSTON VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica level sense
* The sense device sits on VREF like a replica leg and is as strong as about
* fifty of them, so it outdraws the 10 nA unit once the replica gate is within
* 50 to 75 mV of its working level at every corner. The unit only conducts
* while RST is high, so at idle the sense device holds SENSE at VREF and
* carries nothing.
XPSENSE SENSEFEED FEED100N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long switch, a minimum one leaked 1.3 nA at fast_hot while off
XSENSEON SENSE RST_B SENSEFEED VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSENSE SENSE IREP VREF VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XINVS SENSE VSS VSS VDD VDD SENSE_B sky130_fd_sc_hd__inv_1

.ends kahu_bias
