.subckt vref vref c0 c1 c2 c3 c4 vddq vdd vss

* ladder
XR0 tap1 vss vss rhigh w=40u l=1u $ 38 ohm at typical, 0.33 mA, so that the 18 pF below keeps a 10 to 12 ns time constant
XR1 tap2 tap1 vss rhigh w=40u l=1u
XR2 tap3 tap2 vss rhigh w=40u l=1u
XR3 tap4 tap3 vss rhigh w=40u l=1u
XR4 tap5 tap4 vss rhigh w=40u l=1u
XR5 tap6 tap5 vss rhigh w=40u l=1u
XR6 tap7 tap6 vss rhigh w=40u l=1u
XR7 tap8 tap7 vss rhigh w=40u l=1u
XR8 tap9 tap8 vss rhigh w=40u l=1u
XR9 tap10 tap9 vss rhigh w=40u l=1u
XR10 tap11 tap10 vss rhigh w=40u l=1u
XR11 tap12 tap11 vss rhigh w=40u l=1u
XR12 tap13 tap12 vss rhigh w=40u l=1u
XR13 tap14 tap13 vss rhigh w=40u l=1u
XR14 tap15 tap14 vss rhigh w=40u l=1u
XR15 tap16 tap15 vss rhigh w=40u l=1u
XR16 tap17 tap16 vss rhigh w=40u l=1u
XR17 tap18 tap17 vss rhigh w=40u l=1u
XR18 tap19 tap18 vss rhigh w=40u l=1u
XR19 tap20 tap19 vss rhigh w=40u l=1u
XR20 tap21 tap20 vss rhigh w=40u l=1u
XR21 tap22 tap21 vss rhigh w=40u l=1u
XR22 tap23 tap22 vss rhigh w=40u l=1u
XR23 tap24 tap23 vss rhigh w=40u l=1u
XR24 tap25 tap24 vss rhigh w=40u l=1u
XR25 tap26 tap25 vss rhigh w=40u l=1u
XR26 tap27 tap26 vss rhigh w=40u l=1u
XR27 tap28 tap27 vss rhigh w=40u l=1u
XR28 tap29 tap28 vss rhigh w=40u l=1u
XR29 tap30 tap29 vss rhigh w=40u l=1u
XR30 tap31 tap30 vss rhigh w=40u l=1u
XR31 vddq tap31 vss rhigh w=40u l=1u

* code complements
* minimum size, the code is static
XMP0 c0_b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN0 c0_b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP1 c1_b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN1 c1_b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 c2_b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN2 c2_b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 c3_b c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN3 c3_b c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP4 c4_b c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN4 c4_b c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* tap tree, c0 at the leaves
* taps stay below 0.45 V, so nmos alone passes them with the gate at vdd.
XS1_0 vss c0_b mux1_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ the five in series stay near the ladder's own resistance at code 16
XS1_1 tap1 c0 mux1_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_2 tap2 c0_b mux1_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_3 tap3 c0 mux1_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_4 tap4 c0_b mux1_2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_5 tap5 c0 mux1_2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_6 tap6 c0_b mux1_3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_7 tap7 c0 mux1_3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_8 tap8 c0_b mux1_4 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_9 tap9 c0 mux1_4 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_10 tap10 c0_b mux1_5 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_11 tap11 c0 mux1_5 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_12 tap12 c0_b mux1_6 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_13 tap13 c0 mux1_6 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_14 tap14 c0_b mux1_7 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_15 tap15 c0 mux1_7 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_16 tap16 c0_b mux1_8 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_17 tap17 c0 mux1_8 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_18 tap18 c0_b mux1_9 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_19 tap19 c0 mux1_9 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_20 tap20 c0_b mux1_10 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_21 tap21 c0 mux1_10 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_22 tap22 c0_b mux1_11 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_23 tap23 c0 mux1_11 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_24 tap24 c0_b mux1_12 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_25 tap25 c0 mux1_12 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_26 tap26 c0_b mux1_13 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_27 tap27 c0 mux1_13 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_28 tap28 c0_b mux1_14 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_29 tap29 c0 mux1_14 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_30 tap30 c0_b mux1_15 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS1_31 tap31 c0 mux1_15 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_0 mux1_0 c1_b mux2_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_1 mux1_1 c1 mux2_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_2 mux1_2 c1_b mux2_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_3 mux1_3 c1 mux2_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_4 mux1_4 c1_b mux2_2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_5 mux1_5 c1 mux2_2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_6 mux1_6 c1_b mux2_3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_7 mux1_7 c1 mux2_3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_8 mux1_8 c1_b mux2_4 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_9 mux1_9 c1 mux2_4 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_10 mux1_10 c1_b mux2_5 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_11 mux1_11 c1 mux2_5 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_12 mux1_12 c1_b mux2_6 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_13 mux1_13 c1 mux2_6 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_14 mux1_14 c1_b mux2_7 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS2_15 mux1_15 c1 mux2_7 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_0 mux2_0 c2_b mux3_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_1 mux2_1 c2 mux3_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_2 mux2_2 c2_b mux3_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_3 mux2_3 c2 mux3_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_4 mux2_4 c2_b mux3_2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_5 mux2_5 c2 mux3_2 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_6 mux2_6 c2_b mux3_3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS3_7 mux2_7 c2 mux3_3 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS4_0 mux3_0 c3_b mux4_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS4_1 mux3_1 c3 mux4_0 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS4_2 mux3_2 c3_b mux4_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS4_3 mux3_3 c3 mux4_1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS5_0 mux4_0 c4_b vref vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
XS5_1 mux4_1 c4 vref vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u

* decoupling
* the preamplifier's input pair pulls charge from vref each time the pad crosses it, so the
* capacitance, not the ladder's resistance, sets the ripple under data.
XC1 vref vss cap_cmim w=55u l=55u $ 4.5 pF each, 18 pF holds the ripple under data to 1.1 to 1.6 mV peak to peak
XC2 vref vss cap_cmim w=55u l=55u
XC3 vref vss cap_cmim w=55u l=55u
XC4 vref vss cap_cmim w=55u l=55u
cw_vref vref vss 10f
.ends vref
