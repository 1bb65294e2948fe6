.subckt deser4_cinv a y on onb vdd vss wn=0.4u wp=0.8u
* two-high stacks, twice minimum width by default
XMP1 p a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 y onb p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMN2 y on n vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN1 n a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends

.subckt deser4 d ck rclk q0 q1 q2 q3 vdd vss
* local ckb, drives 10 clocked stages (about 12 fF)
XMP1 ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN1 ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* shift register on ck rising
* first master sized for the setup time at the slow corner
XS0M d m0 ckb ck vdd vss deser4_cinv wn=0.8u wp=1.6u
XS0S m0 s0 ck ckb vdd vss deser4_cinv
XS1M s0 m1 ckb ck vdd vss deser4_cinv
XS1S m1 s1 ck ckb vdd vss deser4_cinv
XS2M s1 m2 ckb ck vdd vss deser4_cinv
XS2S m2 s2 ck ckb vdd vss deser4_cinv
XS3M s2 m3 ckb ck vdd vss deser4_cinv
XS3S m3 s3 ck ckb vdd vss deser4_cinv
* The output latches read the masters m1 to m4, which hold the byte from the
* ck falling edge until the next one. A fourth master is added for the oldest bit.
XS4M s3 m4 ckb ck vdd vss deser4_cinv

* load enable, rclk as seen at the ck falling edge
XEN rclk enb ck ckb vdd vss deser4_cinv
* load = ck low and enable, pmos tripled for its stack
XMP2 g1 ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP3 load enb g1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN2 load ck vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN3 load enb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* loadb drives four output stages
XMP4 loadb load vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN4 loadb load vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output latches, open for one ck low phase
XQ3 m1 q3 load loadb vdd vss deser4_cinv
XQ2 m2 q2 load loadb vdd vss deser4_cinv
XQ1 m3 q1 load loadb vdd vss deser4_cinv
XQ0 m4 q0 load loadb vdd vss deser4_cinv

* wire loads
Ccw_ck ck vss 3f
Ccw_ckb ckb vss 4f
Ccw_rclk rclk vss 2f
Ccw_load load vss 3f
Ccw_loadb loadb vss 3f
Ccw_q0 q0 vss 2f
Ccw_q1 q1 vss 2f
Ccw_q2 q2 vss 2f
Ccw_q3 q3 vss 2f
.ends
