.subckt rxfe_slicer pre_p pre_n clock_b dp dn vdd vss

* tail sized for 390 ps at the slow corner, on while clock_b is low
XMT tail clock_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u
* l=0.3u because the 2 nm length mismatch of the kit dominates the offset at minimum length.
* 2.4 um2 each keeps this pair near 1 mV at the pad behind the preamp gain.
XMIP x_p pre_n tail vdd sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMIN x_n pre_p tail vdd sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* cross pair, pmos wide for the pull-up through three devices in series
XMCP dp dn x_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMCN dn dp x_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLP dp dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLN dn dp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset to ground, minimum size
XMRP dp clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRN dn clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMXP x_p clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMXN x_n clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends rxfe_slicer

.subckt rxfe_latch set reset q vdd vss

* output nor, strong pull-up because q rising takes two stages
XMPR q_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPQ q q_b q_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMNR q reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNQ q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* inner nor, strong pull-down so a rising set trips it early
XMPS qb_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPB q_b q qb_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNS q_b set vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNB q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends rxfe_latch

.subckt rxfe inp vref en clk_r clk_f q_r q_f vdd vss

* enable
XMEP en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias mirror, 29 uA in the diode and 1:25 into a 0.72 mA tail.
* en_b at ground draws the bias current, en_b at vdd shuts the tail.
XMD bias bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRB bias en_b vss rhigh w=0.5u l=4u
XMT tail bias vdd vdd sg13_lv_pmos w=55u l=0.5u ng=10 ad=9.35p as=11.22p pd=58.4u ps=70.08u
* 16 um2 each, wide for gm/id as much as for the 0.8 mV of vt mismatch
XMA pre_n inp tail vdd sg13_lv_pmos w=80u l=0.2u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
XMB pre_p vref tail vdd sg13_lv_pmos w=80u l=0.2u ng=16 ad=13.6p as=15.3p pd=85.44u ps=96.12u
* 1.2 kohm loads give a gain of 3.5 at 1.8 GHz with the common mode at 0.41 V (0.49 V fast).
* 27 um2 each, four times the area that the resistance needs, keeps their offset near 0.5 mV.
XRN pre_n vss vss rppd w=2.5u l=10.8u
XRP pre_p vss vss rppd w=2.5u l=10.8u

* slicers
* the rise slicer runs on clk_f, whose falling edge is the rising edge of clk_r.
* every clocked device of a pmos-input strongarm wants the active-low clock.
xrise pre_p pre_n clk_f rise_p rise_n vdd vss rxfe_slicer
xfall pre_p pre_n clk_r fall_p fall_n vdd vss rxfe_slicer
* sr latches
xlatch_r rise_p rise_n q_r vdd vss rxfe_latch
xlatch_f fall_p fall_n q_f vdd vss rxfe_latch

.ends rxfe
