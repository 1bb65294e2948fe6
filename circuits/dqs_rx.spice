.subckt dqs_rx dqs_t dqs_c en out vdd vss

* enable
XMPE enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static control, minimum
XMNE enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static control, minimum

* pmos pair, nmos mirror
XMPT tail enb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 290 uA at typical, pair sources near 0.8 V
XMP1 mir dqs_t tail vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ gm for 0.2 V pad swing, 20 fF on the pad
XMP2 amp dqs_c tail vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ matches XMP1
XMN1 mir mir vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ half the tail current near 0.65 V
XMN2 amp mir vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ matches XMN1
XMNO amp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds out low when disabled

* amp falls slower than it rises, so the first inverter switches near 0.55 V
* to even out the two edges
XMP3 ampb amp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ threshold near 0.55 V with XMN3
XMN3 ampb amp vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ threshold near 0.55 V with XMP3
XMP4 out ampb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balanced edges into the gate input
XMN4 out ampb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced edges into the gate input

cw_amp amp vss 1f
cw_out out vss 2f
.ends
