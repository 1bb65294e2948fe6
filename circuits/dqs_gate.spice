.subckt dqs_gate_latch d q on onb vdd vss
XMP1 p d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one latch and a pass gate within a half cycle
XMP2 q onb p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMP1
XMN2 q on n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XMP1
XMN1 n d vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XMP1
.ends

.subckt dqs_gate dqs gate_en ck800 wclk gd0 gd1 gd2 out rx_rst vdd vss

* clock and code complements
XMPC ckb ck800 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ twenty-seven latch clock gates
XMNC ckb ck800 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u $ twenty-seven latch clock gates
XMPG0 gd0b gd0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static code
XMNG0 gd0b gd0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static code
XMPG1 gd1b gd1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static code
XMNG1 gd1b gd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static code
XMPG2 gd2b gd2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static code
XMNG2 gd2b gd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static code

* gate_en is taken on the falling edge of wclk, half a word after the logic
* changes it, so that its settling time moves no gate edge, and then on the
* ck800 rising edge that follows. The gate opens (11 + gate_delay) half cycles
* after the ck800 edge of the word-clock edge, plus about 0.3 ns (more for odd
* codes, whose last latch switches on ckb). The four half cycles of p1 to p4 put
* the middle of the preamble near gate_delay 3 at full speed and 2 at half speed.
XMPW wclkb wclk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two latch clock gates
XMNW wclkb wclk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two latch clock gates
xw1 gate_en w1 wclk wclkb vdd vss dqs_gate_latch
xw2 w1 w2 wclkb wclk vdd vss dqs_gate_latch
* wclk stops high in reset, so w2 is held static
XMPK2 w2k w2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper input
XMNK2 w2k w2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper input
XMPK3 w2 w2k vdd vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak against the latch stack
XMNK3 w2 w2k vss vss sg13_lv_nmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak against the latch stack
xs1 w2 s1 ckb ck800 vdd vss dqs_gate_latch
xs2 s1 s2 ck800 ckb vdd vss dqs_gate_latch
xp1 s2 p1 ckb ck800 vdd vss dqs_gate_latch
xp2 p1 p2 ck800 ckb vdd vss dqs_gate_latch
xp3 p2 p3 ckb ck800 vdd vss dqs_gate_latch
xp4 p3 p4 ck800 ckb vdd vss dqs_gate_latch

* two half cycles
xa1 p4 a1 ckb ck800 vdd vss dqs_gate_latch
xa2 a1 a2 ck800 ckb vdd vss dqs_gate_latch
XMNM1 m1 gd1 a2 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ latch input load only
XMPM1 m1 gd1b a2 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ latch input load only
XMNM2 m1 gd1b p4 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ latch input load only
XMPM2 m1 gd1 p4 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ latch input load only

* four half cycles
xb1 m1 b1 ckb ck800 vdd vss dqs_gate_latch
xb2 b1 b2 ck800 ckb vdd vss dqs_gate_latch
xb3 b2 b3 ckb ck800 vdd vss dqs_gate_latch
xb4 b3 b4 ck800 ckb vdd vss dqs_gate_latch
XMNM3 m2 gd2 b4 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ latch input load only
XMPM3 m2 gd2b b4 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ latch input load only
XMNM4 m2 gd2b m1 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ latch input load only
XMPM4 m2 gd2 m1 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ latch input load only

* one more half cycle, or two when gd0 is set
XMPI m2b m2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ latch input load only
XMNI m2b m2 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ latch input load only
xc1 m2 c1 ckb ck800 vdd vss dqs_gate_latch
xc2 c1 late0 ck800 ckb vdd vss dqs_gate_latch
xc3 m2b odd ckb ck800 vdd vss dqs_gate_latch
XMNM5 en gd0 late0 vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ hold latch input only
XMPM5 en gd0b late0 vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ hold latch input only
XMNM6 en gd0b odd vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ hold latch input only
XMPM6 en gd0 odd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ hold latch input only

* hold the enable while dqs is high
XMPD dqsb dqs vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the output nor and the hold latch
XMND dqsb dqs vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the output nor and the hold latch
XMPH1 ph en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sets the gate open time, drives the output nor
XMPH2 enqb dqs ph vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMPH1
XMNH2 enqb dqsb nh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMPH1
XMNH1 nh en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMPH1
XMPQ enq enqb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives both nor gates
XMNQ enq enqb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives both nor gates

* The pads idle at the same level when the strobe driver is off, so dqs can sit
* high for a long time while the gate is shut. A weak keeper holds the latch there.
XMPK enqb enq vdd vdd sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak against the latch stack
XMNK enqb enq vss vss sg13_lv_nmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ weak against the latch stack

* gated strobe
XMPO1 po enqb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ series pair, even edges into the delay line
XMPO2 out dqsb po vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ series pair, even edges into the delay line
XMNO1 out dqsb vss vss sg13_lv_nmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u $ even edges into the delay line
XMNO2 out enqb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static while the gate is open

* The last strobe edge takes up to 4.8 ns (7.5 ns at half speed) through dly
* at code 127 and clkbuf at the slow corner, so rx_rst waits twelve half
* cycles past the closing gate (thirteen for even codes).
xd1 late0 d1 ckb ck800 vdd vss dqs_gate_latch
xd2 d1 d2 ck800 ckb vdd vss dqs_gate_latch
xd3 d2 d3 ckb ck800 vdd vss dqs_gate_latch
xd4 d3 d4 ck800 ckb vdd vss dqs_gate_latch
xd5 d4 d5 ckb ck800 vdd vss dqs_gate_latch
xd6 d5 d6 ck800 ckb vdd vss dqs_gate_latch
xd7 d6 d7 ckb ck800 vdd vss dqs_gate_latch
xd8 d7 d8 ck800 ckb vdd vss dqs_gate_latch
xd9 d8 d9 ckb ck800 vdd vss dqs_gate_latch
xd10 d9 d10 ck800 ckb vdd vss dqs_gate_latch
xd11 d10 d11 ckb ck800 vdd vss dqs_gate_latch
xd12 d11 late ck800 ckb vdd vss dqs_gate_latch
XMPR1 pr late vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair into the divider reset
XMPR2 rx_rst enq pr vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair into the divider reset
XMNR1 rx_rst late vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ divider reset input
XMNR2 rx_rst enq vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMNR1

cw_ck ck800 vss 6f
cw_wclk wclk vss 3f
cw_ckb ckb vss 6f
cw_out out vss 2f
cw_rst rx_rst vss 3f
.ends
