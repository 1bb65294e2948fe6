.subckt ser8_inv a y vdd vss wn=0.3u wp=0.6u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends ser8_inv

.subckt ser8_tg a b gn gp vdd vss wn=0.3u wp=0.5u
XMN a gn b vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP a gp b vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends ser8_tg

* clocked inverter, drives y while cn is high and cp is low
.subckt ser8_cinv a y cn cp vdd vss wn=0.4u wp=0.8u
XMN1 y cn nmid vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 nmid a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 y cp pmid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 pmid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends ser8_cinv

* clocked inverter whose output is forced high while setb is low
.subckt ser8_cinv_set a y cn cp setb vdd vss wn=0.4u wp=0.8u
XMN1 y cn nmid vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 nmid a nlow vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN3 nlow setb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 y cp pmid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 pmid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP3 y setb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends ser8_cinv_set

.subckt ser8_nor2 a b y vdd vss wn=0.4u wp=1.6u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 pmid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 y b pmid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends ser8_nor2

.subckt ser8_nand2 a b y vdd vss wn=0.8u wp=0.6u
XMN1 y a nmid vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 nmid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends ser8_nand2

* weak inverter that holds a latch node against leakage, overdriven by the pass gate into it
.subckt ser8_keep a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.2u l=1u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP y a vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends ser8_keep

* input register bit, held while take is high
.subckt ser8_hold d q take take_b vdd vss
XM d m take_b take vdd vss ser8_tg
XMI m mb vdd vss ser8_inv
XMK mb m vdd vss ser8_keep
* drives two 8:4 pass gates and the 4:2 node behind them
XQ mb q vdd vss ser8_inv wn=1u wp=2u
.ends ser8_hold

* input register bit, taken on the rising edge of take
.subckt ser8_reg d q take take_b vdd vss
XM d m take_b take vdd vss ser8_tg
XMI m mb vdd vss ser8_inv
XMK mb m vdd vss ser8_keep
XS mb s take take_b vdd vss ser8_tg
* drives two 8:4 pass gates and the 4:2 node behind them
XSI s q vdd vss ser8_inv wn=1u wp=2u
XSK q s vdd vss ser8_keep
.ends ser8_reg

* the same, held low while rst is high
.subckt ser8_reg_rst d q take take_b rst vdd vss
XM d m take_b take vdd vss ser8_tg
XMI m mb vdd vss ser8_inv
XMK mb m vdd vss ser8_keep
XS mb s take take_b vdd vss ser8_tg
XSI s rst q vdd vss ser8_nor2 wn=0.3u wp=1.2u
XSK q s vdd vss ser8_keep
.ends ser8_reg_rst

.subckt ser8 ck800 rst tx_en dqs_en d0 d1 d2 d3 d4 d5 d6 d7 wclk dq dqs dqsb tx_on vdd vss

* clock buffer
* sized with the gate stage so that ckg keeps the 50 % duty of ck800
XCKB ck800 ckb vdd vss ser8_inv wn=1u wp=2u
XCK ckb ck vdd vss ser8_inv wn=1u wp=1.6u

* reset synchroniser
XRSTM rst rst_low ckb ck vdd vss ser8_cinv
XRSTS rst_low rst_high ck ckb vdd vss ser8_cinv
XRSTN rst rst_high rstb_sync vdd vss ser8_nor2 wn=0.3u wp=0.6u
XRSTI rstb_sync rst_sync vdd vss ser8_inv

* divide by two (ck400)
XD2M ck400 div2_early ckb ck vdd vss ser8_cinv
XD2I div2_early div2_early_b vdd vss ser8_inv
XD2S div2_early_b ck400 ck ckb rstb_sync vdd vss ser8_cinv_set
XD2B ck400 ck400_b vdd vss ser8_inv
XD2E div2_early_b div2_sel vdd vss ser8_inv

* divide by four (wclk), toggles when ck400 is high
* div4 floats while ck is low, so it only ever feeds a gate through this mux
XD4X div4 div4_next ck400 ck400_b vdd vss ser8_tg
XD4Y div4_b div4_next ck400_b ck400 vdd vss ser8_tg
XD4M div4_next div4_early ckb ck vdd vss ser8_cinv
XD4I div4_early div4_early_b vdd vss ser8_inv
XD4S div4_early_b div4 ck ckb rstb_sync vdd vss ser8_cinv_set
XD4B div4 div4_b vdd vss ser8_inv
XD4E div4_early_b div4_sel vdd vss ser8_inv
* drives the logic clock tree input
XWCLK div4_b wclk vdd vss ser8_inv wn=1u wp=2u

* input register
* The logic's outputs settle up to 1.6 ns after its clock edge, later than the first bits of a
* byte leave the tree, so the byte is taken whole once a word. take rises on the ck800 falling
* edge half a word after wclk rises, clear of the bytes' changes, and stays high for two ck800
* periods. Bits 0 to 3 are read from the next ckg edge until take falls, so they are held in
* latches that pass the logic's byte while take is low; bits 4 to 7 are read later and change
* only when take rises.
* take's latch has a clock buffer of its own, because its switching on ck and ckb moved the
* strobe's edges by up to 4 ps from word to word
XTKCB ck800 ckb_t vdd vss ser8_inv wn=0.6u wp=1.2u
XTKC ckb_t ck_t vdd vss ser8_inv wn=0.6u wp=1.2u
XTKL div4_b take_n ckb_t ck_t vdd vss ser8_cinv wn=0.8u wp=1.6u
* take_b lags take by an inverter, which no input change meets
XTK take_n take vdd vss ser8_inv wn=1.2u wp=2.4u
XTKB take take_b vdd vss ser8_inv wn=1.2u wp=2.4u
XR0 d0 q0 take take_b vdd vss ser8_hold
XR1 d1 q1 take take_b vdd vss ser8_hold
XR2 d2 q2 take take_b vdd vss ser8_hold
XR3 d3 q3 take take_b vdd vss ser8_hold
XR4 d4 q4 take take_b vdd vss ser8_reg
XR5 d5 q5 take take_b vdd vss ser8_reg
XR6 d6 q6 take take_b vdd vss ser8_reg
XR7 d7 q7 take take_b vdd vss ser8_reg
* The enables are low from reset, so no burst starts on their power-up state. tx_en is taken on
* the falling edge of wclk, as dqs_gate takes gate_en, so that it settles while ck is high, ahead
* of the bit clock gate's latch.
XWCB wclk wclk_b vdd vss ser8_inv
XRT tx_en tx_en_q wclk_b wclk rst_sync vdd vss ser8_reg_rst
XRS dqs_en dqs_en_q take take_b rst_sync vdd vss ser8_reg_rst
* drivers on, about 75 fF of predriver enable gates
XTXI tx_en_q tx_on_b vdd vss ser8_inv wn=0.6u wp=1.2u
XTXO tx_on_b tx_on vdd vss ser8_inv wn=2u wp=4u

* bit clock gate
XGATEL tx_en_q gate_hold ckb ck vdd vss ser8_tg
XGATE ck gate_hold gate_b vdd vss ser8_nand2 wn=1.2u wp=1.4u
* the pass gate matches the extra inverter so that ckg and ckgb cross together
XGATEP gate_b gate_pass vdd vss vdd vss ser8_tg wn=0.6u wp=0.6u
XGATEI gate_b gate_c vdd vss ser8_inv wn=0.6u wp=1.2u
* about 40 fF each on ckg and ckgb
XCKG gate_pass ckg vdd vss ser8_inv wn=1.6u wp=2.4u
XCKGB gate_c ckgb vdd vss ser8_inv wn=1.6u wp=2.4u

* 8:4 stage
* the tree selects change half a ck800 period before the byte is sampled, and bits 0 to 3 are
* read while div4_sel is low, in the half word after take
XE0 q0 even_a div4_early_b div4_sel vdd vss ser8_tg
XE4 q4 even_a div4_sel div4_early_b vdd vss ser8_tg
XE6 q6 even_b div4_early_b div4_sel vdd vss ser8_tg
XE2 q2 even_b div4_sel div4_early_b vdd vss ser8_tg
XO1 q1 odd_a div4_early_b div4_sel vdd vss ser8_tg
XO5 q5 odd_a div4_sel div4_early_b vdd vss ser8_tg
XO7 q7 odd_b div4_early_b div4_sel vdd vss ser8_tg
XO3 q3 odd_b div4_sel div4_early_b vdd vss ser8_tg

* 4:2 stage
XEA even_a even div2_sel div2_early_b vdd vss ser8_tg
XEB even_b even div2_early_b div2_sel vdd vss ser8_tg
XOA odd_a odd div2_sel div2_early_b vdd vss ser8_tg
XOB odd_b odd div2_early_b div2_sel vdd vss ser8_tg

* sample on the ckg rising edge
XEL even even_hold ckgb ckg vdd vss ser8_tg
* mux inputs sized to the mux pass gates
XELI even_hold even_bit_b vdd vss ser8_inv wn=0.6u wp=1.6u
XOL odd odd_hold ckgb ckg vdd vss ser8_tg
XOLI odd_hold odd_hold_b vdd vss ser8_inv
XSL dqs_en_q strobe_hold ckgb ckg vdd vss ser8_tg
XSLI strobe_hold strobe_b vdd vss ser8_inv wn=0.6u wp=1.6u
XSLJ strobe_b strobe vdd vss ser8_inv wn=0.6u wp=1.6u

* odd bit held through the low phase
* static, because dq rests on this latch while the gate is shut
XOH odd_hold_b odd_keep ckg ckgb vdd vss ser8_cinv
XOHI odd_keep odd_bit_b vdd vss ser8_inv wn=0.6u wp=1.6u
* keeper, weaker than the input stage
XOHF odd_bit_b odd_keep ckgb ckg vdd vss ser8_cinv wn=0.3u wp=0.6u

* ddr muxes and output stages
* the constant strobe levels come through devices as strong as the data drivers, to keep the three paths matched
XTIEH strobe_high vss vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XTIEL strobe_low vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMQH even_bit_b dq_mux ckg ckgb vdd vss ser8_tg wn=0.5u wp=1.2u
XMQL odd_bit_b dq_mux ckgb ckg vdd vss ser8_tg wn=0.5u wp=1.2u
XMSH strobe_b dqs_mux ckg ckgb vdd vss ser8_tg wn=0.5u wp=1.2u
XMSL strobe_high dqs_mux ckgb ckg vdd vss ser8_tg wn=0.5u wp=1.2u
XMCH strobe dqsb_mux ckg ckgb vdd vss ser8_tg wn=0.5u wp=1.2u
XMCL strobe_low dqsb_mux ckgb ckg vdd vss ser8_tg wn=0.5u wp=1.2u
* rise and fall balanced into the 10 fF predriver input, for the dq to dqs skew
XDQ dq_mux dq vdd vss ser8_inv wn=1u wp=2.4u
XDQS dqs_mux dqs vdd vss ser8_inv wn=1u wp=2.4u
XDQSB dqsb_mux dqsb vdd vss ser8_inv wn=1u wp=2.4u

* wire loads
cw_ck ck vss 5f
cw_ckb ckb vss 5f
cw_ck_t ck_t vss 2f
cw_ckb_t ckb_t vss 2f
cw_ckg ckg vss 8f
cw_ckgb ckgb vss 8f
cw_ck400 ck400 vss 2f
cw_div2 div2_sel vss 3f
cw_div2b div2_early_b vss 3f
cw_div4 div4_sel vss 4f
cw_div4b div4_early_b vss 4f
cw_even even vss 2f
cw_odd odd vss 2f
cw_wclk wclk vss 5f
cw_take take vss 5f
cw_take_b take_b vss 5f
cw_tx_on tx_on vss 10f
cw_dq dq vss 3f
cw_dqs dqs vss 3f
cw_dqsb dqsb vss 3f

.ends ser8
