.subckt clkbuf dqs_d wclk cal clk_r clk_f vdd vss

* source select
XMPC calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static control, minimum
XMNC calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static control, minimum

* The word clock is gated by cal before the select. Ungated, it switched XMPS3 in and out
* beside XMPS4 every two strobe periods and moved the strobe's falling edge by 46 ps.
XMPW1 wclkn wclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ word clock only, minimum
XMPW2 wclkn cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMPW1
XMNW1 wclkn wclk nw vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at twice the minimum
XMNW2 nw cal vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMNW1
XMPG wclkg wclkn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one select pair
XMNG wclkg wclkn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one select pair
XMPS1 ps dqs_d vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ series pair, width sets the clk_r duty cycle
XMPS2 ps calb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMPS1
XMPS3 sel wclkg ps vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMPS1
XMPS4 sel cal ps vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XMPS1
XMNS1 sel dqs_d ns1 vss sg13_lv_nmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u $ series pair, width sets the clk_r duty cycle
XMNS2 ns1 calb vss vss sg13_lv_nmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u $ as XMNS1
XMNS3 sel wclkg ns2 vss sg13_lv_nmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u $ as XMNS1
XMNS4 ns2 cal vss vss sg13_lv_nmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u $ as XMNS1

* phase splitter, the pass gate stands in for one inverter delay
XMPA fall sel vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one inverter delay into the driver
XMNA fall sel vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one inverter delay into the driver
XMPT rise vss sel vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay matched to XMPA and XMNA
XMNT rise vdd sel vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay matched to XMPA and XMNA
XMPX fall rise vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ weak cross pair pulls the two phases together
XMNX fall rise vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XMPX
XMPY rise fall vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMPX
XMNY rise fall vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XMPX

* drivers, 30 fF each
XMPR clk_r rise vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ 30 fF of slicer, deserialiser and divider clock
XMNR clk_r rise vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 30 fF of slicer, deserialiser and divider clock
XMPF clk_f fall vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ as XMPR
XMNF clk_f fall vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMNR

cw_sel sel vss 1f
cw_clk_r clk_r vss 4f
cw_clk_f clk_f vss 4f
.ends
