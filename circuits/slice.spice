* transmit half
.subckt slice_tx ck800 rst tx_en dqs_en d0 d1 d2 d3 d4 d5 d6 d7 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1
+ pd2 pd3 pd4 pd5 pd6 wclk dq dqs_t dqs_c vdd vddq vss
xser ck800 rst tx_en dqs_en d0 d1 d2 d3 d4 d5 d6 d7 wclk ser_dq ser_dqs ser_dqsb tx_on vdd vss ser8
xpre_dq ser_dq tx_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 dq_gu dq_gu0 dq_gu1
+ dq_gu2 dq_gu3 dq_gu4 dq_gu5 dq_gu6 dq_gd dq_gd0 dq_gd1 dq_gd2 dq_gd3 dq_gd4 dq_gd5 dq_gd6 vdd vss
+ predrv
xdrv_dq dq dq_gu dq_gu0 dq_gu1 dq_gu2 dq_gu3 dq_gu4 dq_gu5 dq_gu6 dq_gd dq_gd0 dq_gd1 dq_gd2 dq_gd3
+ dq_gd4 dq_gd5 dq_gd6 vddq vss drv
xpre_dqs_t ser_dqs tx_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 dqs_t_gu dqs_t_gu0
+ dqs_t_gu1 dqs_t_gu2 dqs_t_gu3 dqs_t_gu4 dqs_t_gu5 dqs_t_gu6 dqs_t_gd dqs_t_gd0 dqs_t_gd1 dqs_t_gd2
+ dqs_t_gd3 dqs_t_gd4 dqs_t_gd5 dqs_t_gd6 vdd vss predrv
xdrv_dqs_t dqs_t dqs_t_gu dqs_t_gu0 dqs_t_gu1 dqs_t_gu2 dqs_t_gu3 dqs_t_gu4 dqs_t_gu5 dqs_t_gu6
+ dqs_t_gd dqs_t_gd0 dqs_t_gd1 dqs_t_gd2 dqs_t_gd3 dqs_t_gd4 dqs_t_gd5 dqs_t_gd6 vddq vss drv
xpre_dqs_c ser_dqsb tx_on pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 dqs_c_gu dqs_c_gu0
+ dqs_c_gu1 dqs_c_gu2 dqs_c_gu3 dqs_c_gu4 dqs_c_gu5 dqs_c_gu6 dqs_c_gd dqs_c_gd0 dqs_c_gd1 dqs_c_gd2
+ dqs_c_gd3 dqs_c_gd4 dqs_c_gd5 dqs_c_gd6 vdd vss predrv
xdrv_dqs_c dqs_c dqs_c_gu dqs_c_gu0 dqs_c_gu1 dqs_c_gu2 dqs_c_gu3 dqs_c_gu4 dqs_c_gu5 dqs_c_gu6
+ dqs_c_gd dqs_c_gd0 dqs_c_gd1 dqs_c_gd2 dqs_c_gd3 dqs_c_gd4 dqs_c_gd5 dqs_c_gd6 vddq vss drv
cw_ser_dq ser_dq vss 5f
cw_ser_dqs ser_dqs vss 5f
cw_ser_dqsb ser_dqsb vss 5f
.ends slice_tx

* receive half
* supplies are vcc and vccq here because ngspice reads nets past the 100th node of an
* instance line as parameters, and vdd and vddq are parameters
.subckt slice_rx dq dqs_t dqs_c ck800 wclk odt_en vref0 vref1 vref2 vref3 vref4 rx_en gate_en gd0
+ gd1 gd2 band cal u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22
+ u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46
+ u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64 u65 u66 u67 u68 u69 u70
+ u71 u72 u73 u74 u75 u76 u77 u78 u79 u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94
+ u95 u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111 u112 u113 u114
+ u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127 rxd0 rxd1 rxd2 rxd3 rxd4 rxd5
+ rxd6 rxd7 rclk q_r vcc vccq vss
xodt_dq dq odt_en vss odt
xodt_dqs_t dqs_t odt_en vss odt
xodt_dqs_c dqs_c odt_en vss odt
xvref vref vref0 vref1 vref2 vref3 vref4 vccq vcc vss vref
xrxfe dq vref rx_en clk_r clk_f q_r q_f vcc vss rxfe
xdqsrx dqs_t dqs_c rx_en dqs_rx vcc vss dqs_rx
xgate dqs_rx gate_en ck800 wclk gd0 gd1 gd2 dqs_gated rx_rst vcc vss dqs_gate
xdly dqs_gated dqs_delayed band u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18
+ u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42
+ u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64 u65 u66
+ u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79 u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90
+ u91 u92 u93 u94 u95 u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111
+ u112 u113 u114 u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127 vcc vss dly
xclk dqs_delayed wclk cal clk_r clk_f vcc vss clkbuf
xdiv clk_r clk_f rx_rst rclk vcc vss rx_div
* each slicer's bits are captured half a strobe period after their decision
xdes_r q_r clk_f rclk rxd0 rxd2 rxd4 rxd6 vcc vss deser4
xdes_f q_f clk_r rclk rxd1 rxd3 rxd5 rxd7 vcc vss deser4
cw_vref vref vss 10f
cw_clk_r clk_r vss 10f
cw_clk_f clk_f vss 10f
cw_rx_rst rx_rst vss 5f
.ends slice_rx

* pads with their esd
.subckt slice_pads dq dqs_t dqs_c vdd vddq vss
xpad_dq dq vdd vddq vss pad
xpad_dqs_t dqs_t vdd vddq vss pad
xpad_dqs_c dqs_c vdd vddq vss pad
.ends slice_pads

* whole slice
.subckt slice dq dqs_t dqs_c ck800 rst wclk d0 d1 d2 d3 d4 d5 d6 d7 tx_en dqs_en pu0 pu1 pu2 pu3 pu4
+ pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 odt_en vref0 vref1 vref2 vref3 vref4 rx_en gate_en gd0 gd1 gd2
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26
+ u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50
+ u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64 u65 u66 u67 u68 u69 u70 u71 u72 u73 u74
+ u75 u76 u77 u78 u79 u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94 u95 u96 u97 u98
+ u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111 u112 u113 u114 u115 u116 u117 u118
+ u119 u120 u121 u122 u123 u124 u125 u126 u127 band cal rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk
+ cmp vcc vccq vss
xtx ck800 rst tx_en dqs_en d0 d1 d2 d3 d4 d5 d6 d7 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4
+ pd5 pd6 wclk dq dqs_t dqs_c vcc vccq vss slice_tx
xrx dq dqs_t dqs_c ck800 wclk odt_en vref0 vref1 vref2 vref3 vref4 rx_en gate_en gd0 gd1 gd2 band
+ cal u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25
+ u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49
+ u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64 u65 u66 u67 u68 u69 u70 u71 u72 u73
+ u74 u75 u76 u77 u78 u79 u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94 u95 u96 u97
+ u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111 u112 u113 u114 u115 u116 u117
+ u118 u119 u120 u121 u122 u123 u124 u125 u126 u127 rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rclk cmp
+ vcc vccq vss slice_rx
xpads dq dqs_t dqs_c vcc vccq vss slice_pads
.ends slice
