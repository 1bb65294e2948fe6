* ngspice substitutes parameters in the node positions of an instance past the 100th, so the
* supply nets of an instance of this cell must not share a name with a .param (such as vdd).
.subckt dly in out band
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
+ u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47
+ u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63
+ u64 u65 u66 u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79
+ u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94 u95
+ u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111
+ u112 u113 u114 u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127
+ vdd vss

* inverter chain
* even nodes carry the loads and sit low while the gate holds in low, so the first edge of a
* burst sees the same load state as every later edge. nmos widths set rise and fall steps equal.
XMP1 s1 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN1 s1 in vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP2 s2 s1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN2 s2 s1 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP3 s3 s2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN3 s3 s2 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP4 s4 s3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN4 s4 s3 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP5 s5 s4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN5 s5 s4 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP6 s6 s5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN6 s6 s5 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP7 s7 s6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN7 s7 s6 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP8 s8 s7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN8 s8 s7 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP9 s9 s8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN9 s9 s8 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP10 s10 s9 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN10 s10 s9 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP11 s11 s10 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN11 s11 s10 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP12 s12 s11 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN12 s12 s11 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP13 s13 s12 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN13 s13 s12 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP14 s14 s13 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN14 s14 s13 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP15 s15 s14 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN15 s15 s14 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP16 s16 s15 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN16 s16 s15 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP17 s17 s16 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN17 s17 s16 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP18 s18 s17 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN18 s18 s17 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP19 s19 s18 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN19 s19 s18 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP20 s20 s19 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN20 s20 s19 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP21 s21 s20 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN21 s21 s20 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP22 s22 s21 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN22 s22 s21 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP23 s23 s22 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN23 s23 s22 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP24 s24 s23 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN24 s24 s23 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP25 s25 s24 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN25 s25 s24 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP26 s26 s25 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN26 s26 s25 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP27 s27 s26 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN27 s27 s26 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP28 s28 s27 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN28 s28 s27 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP29 s29 s28 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN29 s29 s28 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP30 s30 s29 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN30 s30 s29 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMP31 s31 s30 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN31 s31 s30 vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ad=0.3842p as=0.3842p pd=2.94u ps=2.94u
XMP32 s32 s31 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN32 s32 s31 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* output buffer
XMP33 t s32 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN33 t s32 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP34 out t vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u  $ sharp edge into the clock buffer
XMN34 out t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* delay units, code order along the chain
* each cap hangs from its stage node and is grounded by its switch, which then works near vss
* with full gate drive in both directions. the band twin is grounded through both switches.
XCU0 s2 m0 cap_cmim w=1.9u l=1.9u  $ 5.7 fF, about 10 ps a step at typical
XMU0 m0 u0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 1.2 kohm, 7 ps with the unit cap
XCT0 s2 b0 cap_cmim w=1.9u l=1.9u
XMT0 b0 band m0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU1 s2 m1 cap_cmim w=1.9u l=1.9u
XMU1 m1 u1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT1 s2 b1 cap_cmim w=1.9u l=1.9u
XMT1 b1 band m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU2 s2 m2 cap_cmim w=1.9u l=1.9u
XMU2 m2 u2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT2 s2 b2 cap_cmim w=1.9u l=1.9u
XMT2 b2 band m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU3 s2 m3 cap_cmim w=1.9u l=1.9u
XMU3 m3 u3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT3 s2 b3 cap_cmim w=1.9u l=1.9u
XMT3 b3 band m3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU4 s2 m4 cap_cmim w=1.9u l=1.9u
XMU4 m4 u4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT4 s2 b4 cap_cmim w=1.9u l=1.9u
XMT4 b4 band m4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU5 s2 m5 cap_cmim w=1.9u l=1.9u
XMU5 m5 u5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT5 s2 b5 cap_cmim w=1.9u l=1.9u
XMT5 b5 band m5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU6 s2 m6 cap_cmim w=1.9u l=1.9u
XMU6 m6 u6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT6 s2 b6 cap_cmim w=1.9u l=1.9u
XMT6 b6 band m6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU7 s2 m7 cap_cmim w=1.9u l=1.9u
XMU7 m7 u7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT7 s2 b7 cap_cmim w=1.9u l=1.9u
XMT7 b7 band m7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU8 s4 m8 cap_cmim w=1.9u l=1.9u
XMU8 m8 u8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT8 s4 b8 cap_cmim w=1.9u l=1.9u
XMT8 b8 band m8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU9 s4 m9 cap_cmim w=1.9u l=1.9u
XMU9 m9 u9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT9 s4 b9 cap_cmim w=1.9u l=1.9u
XMT9 b9 band m9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU10 s4 m10 cap_cmim w=1.9u l=1.9u
XMU10 m10 u10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT10 s4 b10 cap_cmim w=1.9u l=1.9u
XMT10 b10 band m10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU11 s4 m11 cap_cmim w=1.9u l=1.9u
XMU11 m11 u11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT11 s4 b11 cap_cmim w=1.9u l=1.9u
XMT11 b11 band m11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU12 s4 m12 cap_cmim w=1.9u l=1.9u
XMU12 m12 u12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT12 s4 b12 cap_cmim w=1.9u l=1.9u
XMT12 b12 band m12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU13 s4 m13 cap_cmim w=1.9u l=1.9u
XMU13 m13 u13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT13 s4 b13 cap_cmim w=1.9u l=1.9u
XMT13 b13 band m13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU14 s4 m14 cap_cmim w=1.9u l=1.9u
XMU14 m14 u14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT14 s4 b14 cap_cmim w=1.9u l=1.9u
XMT14 b14 band m14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU15 s4 m15 cap_cmim w=1.9u l=1.9u
XMU15 m15 u15 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT15 s4 b15 cap_cmim w=1.9u l=1.9u
XMT15 b15 band m15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU16 s6 m16 cap_cmim w=1.9u l=1.9u
XMU16 m16 u16 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT16 s6 b16 cap_cmim w=1.9u l=1.9u
XMT16 b16 band m16 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU17 s6 m17 cap_cmim w=1.9u l=1.9u
XMU17 m17 u17 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT17 s6 b17 cap_cmim w=1.9u l=1.9u
XMT17 b17 band m17 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU18 s6 m18 cap_cmim w=1.9u l=1.9u
XMU18 m18 u18 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT18 s6 b18 cap_cmim w=1.9u l=1.9u
XMT18 b18 band m18 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU19 s6 m19 cap_cmim w=1.9u l=1.9u
XMU19 m19 u19 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT19 s6 b19 cap_cmim w=1.9u l=1.9u
XMT19 b19 band m19 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU20 s6 m20 cap_cmim w=1.9u l=1.9u
XMU20 m20 u20 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT20 s6 b20 cap_cmim w=1.9u l=1.9u
XMT20 b20 band m20 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU21 s6 m21 cap_cmim w=1.9u l=1.9u
XMU21 m21 u21 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT21 s6 b21 cap_cmim w=1.9u l=1.9u
XMT21 b21 band m21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU22 s6 m22 cap_cmim w=1.9u l=1.9u
XMU22 m22 u22 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT22 s6 b22 cap_cmim w=1.9u l=1.9u
XMT22 b22 band m22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU23 s6 m23 cap_cmim w=1.9u l=1.9u
XMU23 m23 u23 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT23 s6 b23 cap_cmim w=1.9u l=1.9u
XMT23 b23 band m23 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU24 s8 m24 cap_cmim w=1.9u l=1.9u
XMU24 m24 u24 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT24 s8 b24 cap_cmim w=1.9u l=1.9u
XMT24 b24 band m24 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU25 s8 m25 cap_cmim w=1.9u l=1.9u
XMU25 m25 u25 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT25 s8 b25 cap_cmim w=1.9u l=1.9u
XMT25 b25 band m25 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU26 s8 m26 cap_cmim w=1.9u l=1.9u
XMU26 m26 u26 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT26 s8 b26 cap_cmim w=1.9u l=1.9u
XMT26 b26 band m26 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU27 s8 m27 cap_cmim w=1.9u l=1.9u
XMU27 m27 u27 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT27 s8 b27 cap_cmim w=1.9u l=1.9u
XMT27 b27 band m27 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU28 s8 m28 cap_cmim w=1.9u l=1.9u
XMU28 m28 u28 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT28 s8 b28 cap_cmim w=1.9u l=1.9u
XMT28 b28 band m28 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU29 s8 m29 cap_cmim w=1.9u l=1.9u
XMU29 m29 u29 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT29 s8 b29 cap_cmim w=1.9u l=1.9u
XMT29 b29 band m29 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU30 s8 m30 cap_cmim w=1.9u l=1.9u
XMU30 m30 u30 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT30 s8 b30 cap_cmim w=1.9u l=1.9u
XMT30 b30 band m30 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU31 s8 m31 cap_cmim w=1.9u l=1.9u
XMU31 m31 u31 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT31 s8 b31 cap_cmim w=1.9u l=1.9u
XMT31 b31 band m31 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU32 s10 m32 cap_cmim w=1.9u l=1.9u
XMU32 m32 u32 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT32 s10 b32 cap_cmim w=1.9u l=1.9u
XMT32 b32 band m32 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU33 s10 m33 cap_cmim w=1.9u l=1.9u
XMU33 m33 u33 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT33 s10 b33 cap_cmim w=1.9u l=1.9u
XMT33 b33 band m33 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU34 s10 m34 cap_cmim w=1.9u l=1.9u
XMU34 m34 u34 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT34 s10 b34 cap_cmim w=1.9u l=1.9u
XMT34 b34 band m34 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU35 s10 m35 cap_cmim w=1.9u l=1.9u
XMU35 m35 u35 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT35 s10 b35 cap_cmim w=1.9u l=1.9u
XMT35 b35 band m35 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU36 s10 m36 cap_cmim w=1.9u l=1.9u
XMU36 m36 u36 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT36 s10 b36 cap_cmim w=1.9u l=1.9u
XMT36 b36 band m36 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU37 s10 m37 cap_cmim w=1.9u l=1.9u
XMU37 m37 u37 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT37 s10 b37 cap_cmim w=1.9u l=1.9u
XMT37 b37 band m37 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU38 s10 m38 cap_cmim w=1.9u l=1.9u
XMU38 m38 u38 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT38 s10 b38 cap_cmim w=1.9u l=1.9u
XMT38 b38 band m38 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU39 s10 m39 cap_cmim w=1.9u l=1.9u
XMU39 m39 u39 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT39 s10 b39 cap_cmim w=1.9u l=1.9u
XMT39 b39 band m39 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU40 s12 m40 cap_cmim w=1.9u l=1.9u
XMU40 m40 u40 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT40 s12 b40 cap_cmim w=1.9u l=1.9u
XMT40 b40 band m40 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU41 s12 m41 cap_cmim w=1.9u l=1.9u
XMU41 m41 u41 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT41 s12 b41 cap_cmim w=1.9u l=1.9u
XMT41 b41 band m41 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU42 s12 m42 cap_cmim w=1.9u l=1.9u
XMU42 m42 u42 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT42 s12 b42 cap_cmim w=1.9u l=1.9u
XMT42 b42 band m42 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU43 s12 m43 cap_cmim w=1.9u l=1.9u
XMU43 m43 u43 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT43 s12 b43 cap_cmim w=1.9u l=1.9u
XMT43 b43 band m43 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU44 s12 m44 cap_cmim w=1.9u l=1.9u
XMU44 m44 u44 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT44 s12 b44 cap_cmim w=1.9u l=1.9u
XMT44 b44 band m44 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU45 s12 m45 cap_cmim w=1.9u l=1.9u
XMU45 m45 u45 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT45 s12 b45 cap_cmim w=1.9u l=1.9u
XMT45 b45 band m45 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU46 s12 m46 cap_cmim w=1.9u l=1.9u
XMU46 m46 u46 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT46 s12 b46 cap_cmim w=1.9u l=1.9u
XMT46 b46 band m46 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU47 s12 m47 cap_cmim w=1.9u l=1.9u
XMU47 m47 u47 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT47 s12 b47 cap_cmim w=1.9u l=1.9u
XMT47 b47 band m47 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU48 s14 m48 cap_cmim w=1.9u l=1.9u
XMU48 m48 u48 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT48 s14 b48 cap_cmim w=1.9u l=1.9u
XMT48 b48 band m48 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU49 s14 m49 cap_cmim w=1.9u l=1.9u
XMU49 m49 u49 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT49 s14 b49 cap_cmim w=1.9u l=1.9u
XMT49 b49 band m49 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU50 s14 m50 cap_cmim w=1.9u l=1.9u
XMU50 m50 u50 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT50 s14 b50 cap_cmim w=1.9u l=1.9u
XMT50 b50 band m50 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU51 s14 m51 cap_cmim w=1.9u l=1.9u
XMU51 m51 u51 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT51 s14 b51 cap_cmim w=1.9u l=1.9u
XMT51 b51 band m51 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU52 s14 m52 cap_cmim w=1.9u l=1.9u
XMU52 m52 u52 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT52 s14 b52 cap_cmim w=1.9u l=1.9u
XMT52 b52 band m52 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU53 s14 m53 cap_cmim w=1.9u l=1.9u
XMU53 m53 u53 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT53 s14 b53 cap_cmim w=1.9u l=1.9u
XMT53 b53 band m53 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU54 s14 m54 cap_cmim w=1.9u l=1.9u
XMU54 m54 u54 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT54 s14 b54 cap_cmim w=1.9u l=1.9u
XMT54 b54 band m54 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU55 s14 m55 cap_cmim w=1.9u l=1.9u
XMU55 m55 u55 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT55 s14 b55 cap_cmim w=1.9u l=1.9u
XMT55 b55 band m55 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU56 s16 m56 cap_cmim w=1.9u l=1.9u
XMU56 m56 u56 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT56 s16 b56 cap_cmim w=1.9u l=1.9u
XMT56 b56 band m56 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU57 s16 m57 cap_cmim w=1.9u l=1.9u
XMU57 m57 u57 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT57 s16 b57 cap_cmim w=1.9u l=1.9u
XMT57 b57 band m57 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU58 s16 m58 cap_cmim w=1.9u l=1.9u
XMU58 m58 u58 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT58 s16 b58 cap_cmim w=1.9u l=1.9u
XMT58 b58 band m58 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU59 s16 m59 cap_cmim w=1.9u l=1.9u
XMU59 m59 u59 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT59 s16 b59 cap_cmim w=1.9u l=1.9u
XMT59 b59 band m59 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU60 s16 m60 cap_cmim w=1.9u l=1.9u
XMU60 m60 u60 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT60 s16 b60 cap_cmim w=1.9u l=1.9u
XMT60 b60 band m60 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU61 s16 m61 cap_cmim w=1.9u l=1.9u
XMU61 m61 u61 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT61 s16 b61 cap_cmim w=1.9u l=1.9u
XMT61 b61 band m61 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU62 s16 m62 cap_cmim w=1.9u l=1.9u
XMU62 m62 u62 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT62 s16 b62 cap_cmim w=1.9u l=1.9u
XMT62 b62 band m62 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU63 s16 m63 cap_cmim w=1.9u l=1.9u
XMU63 m63 u63 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT63 s16 b63 cap_cmim w=1.9u l=1.9u
XMT63 b63 band m63 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU64 s18 m64 cap_cmim w=1.9u l=1.9u
XMU64 m64 u64 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT64 s18 b64 cap_cmim w=1.9u l=1.9u
XMT64 b64 band m64 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU65 s18 m65 cap_cmim w=1.9u l=1.9u
XMU65 m65 u65 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT65 s18 b65 cap_cmim w=1.9u l=1.9u
XMT65 b65 band m65 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU66 s18 m66 cap_cmim w=1.9u l=1.9u
XMU66 m66 u66 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT66 s18 b66 cap_cmim w=1.9u l=1.9u
XMT66 b66 band m66 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU67 s18 m67 cap_cmim w=1.9u l=1.9u
XMU67 m67 u67 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT67 s18 b67 cap_cmim w=1.9u l=1.9u
XMT67 b67 band m67 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU68 s18 m68 cap_cmim w=1.9u l=1.9u
XMU68 m68 u68 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT68 s18 b68 cap_cmim w=1.9u l=1.9u
XMT68 b68 band m68 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU69 s18 m69 cap_cmim w=1.9u l=1.9u
XMU69 m69 u69 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT69 s18 b69 cap_cmim w=1.9u l=1.9u
XMT69 b69 band m69 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU70 s18 m70 cap_cmim w=1.9u l=1.9u
XMU70 m70 u70 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT70 s18 b70 cap_cmim w=1.9u l=1.9u
XMT70 b70 band m70 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU71 s18 m71 cap_cmim w=1.9u l=1.9u
XMU71 m71 u71 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT71 s18 b71 cap_cmim w=1.9u l=1.9u
XMT71 b71 band m71 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU72 s20 m72 cap_cmim w=1.9u l=1.9u
XMU72 m72 u72 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT72 s20 b72 cap_cmim w=1.9u l=1.9u
XMT72 b72 band m72 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU73 s20 m73 cap_cmim w=1.9u l=1.9u
XMU73 m73 u73 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT73 s20 b73 cap_cmim w=1.9u l=1.9u
XMT73 b73 band m73 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU74 s20 m74 cap_cmim w=1.9u l=1.9u
XMU74 m74 u74 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT74 s20 b74 cap_cmim w=1.9u l=1.9u
XMT74 b74 band m74 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU75 s20 m75 cap_cmim w=1.9u l=1.9u
XMU75 m75 u75 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT75 s20 b75 cap_cmim w=1.9u l=1.9u
XMT75 b75 band m75 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU76 s20 m76 cap_cmim w=1.9u l=1.9u
XMU76 m76 u76 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT76 s20 b76 cap_cmim w=1.9u l=1.9u
XMT76 b76 band m76 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU77 s20 m77 cap_cmim w=1.9u l=1.9u
XMU77 m77 u77 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT77 s20 b77 cap_cmim w=1.9u l=1.9u
XMT77 b77 band m77 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU78 s20 m78 cap_cmim w=1.9u l=1.9u
XMU78 m78 u78 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT78 s20 b78 cap_cmim w=1.9u l=1.9u
XMT78 b78 band m78 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU79 s20 m79 cap_cmim w=1.9u l=1.9u
XMU79 m79 u79 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT79 s20 b79 cap_cmim w=1.9u l=1.9u
XMT79 b79 band m79 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU80 s22 m80 cap_cmim w=1.9u l=1.9u
XMU80 m80 u80 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT80 s22 b80 cap_cmim w=1.9u l=1.9u
XMT80 b80 band m80 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU81 s22 m81 cap_cmim w=1.9u l=1.9u
XMU81 m81 u81 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT81 s22 b81 cap_cmim w=1.9u l=1.9u
XMT81 b81 band m81 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU82 s22 m82 cap_cmim w=1.9u l=1.9u
XMU82 m82 u82 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT82 s22 b82 cap_cmim w=1.9u l=1.9u
XMT82 b82 band m82 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU83 s22 m83 cap_cmim w=1.9u l=1.9u
XMU83 m83 u83 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT83 s22 b83 cap_cmim w=1.9u l=1.9u
XMT83 b83 band m83 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU84 s22 m84 cap_cmim w=1.9u l=1.9u
XMU84 m84 u84 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT84 s22 b84 cap_cmim w=1.9u l=1.9u
XMT84 b84 band m84 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU85 s22 m85 cap_cmim w=1.9u l=1.9u
XMU85 m85 u85 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT85 s22 b85 cap_cmim w=1.9u l=1.9u
XMT85 b85 band m85 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU86 s22 m86 cap_cmim w=1.9u l=1.9u
XMU86 m86 u86 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT86 s22 b86 cap_cmim w=1.9u l=1.9u
XMT86 b86 band m86 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU87 s22 m87 cap_cmim w=1.9u l=1.9u
XMU87 m87 u87 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT87 s22 b87 cap_cmim w=1.9u l=1.9u
XMT87 b87 band m87 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU88 s24 m88 cap_cmim w=1.9u l=1.9u
XMU88 m88 u88 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT88 s24 b88 cap_cmim w=1.9u l=1.9u
XMT88 b88 band m88 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU89 s24 m89 cap_cmim w=1.9u l=1.9u
XMU89 m89 u89 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT89 s24 b89 cap_cmim w=1.9u l=1.9u
XMT89 b89 band m89 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU90 s24 m90 cap_cmim w=1.9u l=1.9u
XMU90 m90 u90 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT90 s24 b90 cap_cmim w=1.9u l=1.9u
XMT90 b90 band m90 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU91 s24 m91 cap_cmim w=1.9u l=1.9u
XMU91 m91 u91 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT91 s24 b91 cap_cmim w=1.9u l=1.9u
XMT91 b91 band m91 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU92 s24 m92 cap_cmim w=1.9u l=1.9u
XMU92 m92 u92 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT92 s24 b92 cap_cmim w=1.9u l=1.9u
XMT92 b92 band m92 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU93 s24 m93 cap_cmim w=1.9u l=1.9u
XMU93 m93 u93 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT93 s24 b93 cap_cmim w=1.9u l=1.9u
XMT93 b93 band m93 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU94 s24 m94 cap_cmim w=1.9u l=1.9u
XMU94 m94 u94 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT94 s24 b94 cap_cmim w=1.9u l=1.9u
XMT94 b94 band m94 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU95 s24 m95 cap_cmim w=1.9u l=1.9u
XMU95 m95 u95 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT95 s24 b95 cap_cmim w=1.9u l=1.9u
XMT95 b95 band m95 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU96 s26 m96 cap_cmim w=1.9u l=1.9u
XMU96 m96 u96 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT96 s26 b96 cap_cmim w=1.9u l=1.9u
XMT96 b96 band m96 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU97 s26 m97 cap_cmim w=1.9u l=1.9u
XMU97 m97 u97 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT97 s26 b97 cap_cmim w=1.9u l=1.9u
XMT97 b97 band m97 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU98 s26 m98 cap_cmim w=1.9u l=1.9u
XMU98 m98 u98 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT98 s26 b98 cap_cmim w=1.9u l=1.9u
XMT98 b98 band m98 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU99 s26 m99 cap_cmim w=1.9u l=1.9u
XMU99 m99 u99 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT99 s26 b99 cap_cmim w=1.9u l=1.9u
XMT99 b99 band m99 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU100 s26 m100 cap_cmim w=1.9u l=1.9u
XMU100 m100 u100 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT100 s26 b100 cap_cmim w=1.9u l=1.9u
XMT100 b100 band m100 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU101 s26 m101 cap_cmim w=1.9u l=1.9u
XMU101 m101 u101 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT101 s26 b101 cap_cmim w=1.9u l=1.9u
XMT101 b101 band m101 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU102 s26 m102 cap_cmim w=1.9u l=1.9u
XMU102 m102 u102 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT102 s26 b102 cap_cmim w=1.9u l=1.9u
XMT102 b102 band m102 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU103 s26 m103 cap_cmim w=1.9u l=1.9u
XMU103 m103 u103 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT103 s26 b103 cap_cmim w=1.9u l=1.9u
XMT103 b103 band m103 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU104 s28 m104 cap_cmim w=1.9u l=1.9u
XMU104 m104 u104 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT104 s28 b104 cap_cmim w=1.9u l=1.9u
XMT104 b104 band m104 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU105 s28 m105 cap_cmim w=1.9u l=1.9u
XMU105 m105 u105 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT105 s28 b105 cap_cmim w=1.9u l=1.9u
XMT105 b105 band m105 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU106 s28 m106 cap_cmim w=1.9u l=1.9u
XMU106 m106 u106 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT106 s28 b106 cap_cmim w=1.9u l=1.9u
XMT106 b106 band m106 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU107 s28 m107 cap_cmim w=1.9u l=1.9u
XMU107 m107 u107 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT107 s28 b107 cap_cmim w=1.9u l=1.9u
XMT107 b107 band m107 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU108 s28 m108 cap_cmim w=1.9u l=1.9u
XMU108 m108 u108 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT108 s28 b108 cap_cmim w=1.9u l=1.9u
XMT108 b108 band m108 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU109 s28 m109 cap_cmim w=1.9u l=1.9u
XMU109 m109 u109 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT109 s28 b109 cap_cmim w=1.9u l=1.9u
XMT109 b109 band m109 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU110 s28 m110 cap_cmim w=1.9u l=1.9u
XMU110 m110 u110 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT110 s28 b110 cap_cmim w=1.9u l=1.9u
XMT110 b110 band m110 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU111 s28 m111 cap_cmim w=1.9u l=1.9u
XMU111 m111 u111 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT111 s28 b111 cap_cmim w=1.9u l=1.9u
XMT111 b111 band m111 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU112 s30 m112 cap_cmim w=1.9u l=1.9u
XMU112 m112 u112 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT112 s30 b112 cap_cmim w=1.9u l=1.9u
XMT112 b112 band m112 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU113 s30 m113 cap_cmim w=1.9u l=1.9u
XMU113 m113 u113 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT113 s30 b113 cap_cmim w=1.9u l=1.9u
XMT113 b113 band m113 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU114 s30 m114 cap_cmim w=1.9u l=1.9u
XMU114 m114 u114 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT114 s30 b114 cap_cmim w=1.9u l=1.9u
XMT114 b114 band m114 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU115 s30 m115 cap_cmim w=1.9u l=1.9u
XMU115 m115 u115 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT115 s30 b115 cap_cmim w=1.9u l=1.9u
XMT115 b115 band m115 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU116 s30 m116 cap_cmim w=1.9u l=1.9u
XMU116 m116 u116 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT116 s30 b116 cap_cmim w=1.9u l=1.9u
XMT116 b116 band m116 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU117 s30 m117 cap_cmim w=1.9u l=1.9u
XMU117 m117 u117 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT117 s30 b117 cap_cmim w=1.9u l=1.9u
XMT117 b117 band m117 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU118 s30 m118 cap_cmim w=1.9u l=1.9u
XMU118 m118 u118 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT118 s30 b118 cap_cmim w=1.9u l=1.9u
XMT118 b118 band m118 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU119 s30 m119 cap_cmim w=1.9u l=1.9u
XMU119 m119 u119 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT119 s30 b119 cap_cmim w=1.9u l=1.9u
XMT119 b119 band m119 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU120 s32 m120 cap_cmim w=1.9u l=1.9u
XMU120 m120 u120 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT120 s32 b120 cap_cmim w=1.9u l=1.9u
XMT120 b120 band m120 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU121 s32 m121 cap_cmim w=1.9u l=1.9u
XMU121 m121 u121 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT121 s32 b121 cap_cmim w=1.9u l=1.9u
XMT121 b121 band m121 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU122 s32 m122 cap_cmim w=1.9u l=1.9u
XMU122 m122 u122 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT122 s32 b122 cap_cmim w=1.9u l=1.9u
XMT122 b122 band m122 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU123 s32 m123 cap_cmim w=1.9u l=1.9u
XMU123 m123 u123 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT123 s32 b123 cap_cmim w=1.9u l=1.9u
XMT123 b123 band m123 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU124 s32 m124 cap_cmim w=1.9u l=1.9u
XMU124 m124 u124 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT124 s32 b124 cap_cmim w=1.9u l=1.9u
XMT124 b124 band m124 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU125 s32 m125 cap_cmim w=1.9u l=1.9u
XMU125 m125 u125 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT125 s32 b125 cap_cmim w=1.9u l=1.9u
XMT125 b125 band m125 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU126 s32 m126 cap_cmim w=1.9u l=1.9u
XMU126 m126 u126 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT126 s32 b126 cap_cmim w=1.9u l=1.9u
XMT126 b126 band m126 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCU127 s32 m127 cap_cmim w=1.9u l=1.9u
XMU127 m127 u127 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT127 s32 b127 cap_cmim w=1.9u l=1.9u
XMT127 b127 band m127 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* band loads, one per loaded node
XCF1 s2 f1 cap_cmim w=3.2u l=3.2u  $ 15 fF, about the node's own load at code 0
XMF1 f1 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF2 s4 f2 cap_cmim w=3.2u l=3.2u
XMF2 f2 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF3 s6 f3 cap_cmim w=3.2u l=3.2u
XMF3 f3 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF4 s8 f4 cap_cmim w=3.2u l=3.2u
XMF4 f4 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF5 s10 f5 cap_cmim w=3.2u l=3.2u
XMF5 f5 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF6 s12 f6 cap_cmim w=3.2u l=3.2u
XMF6 f6 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF7 s14 f7 cap_cmim w=3.2u l=3.2u
XMF7 f7 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF8 s16 f8 cap_cmim w=3.2u l=3.2u
XMF8 f8 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF9 s18 f9 cap_cmim w=3.2u l=3.2u
XMF9 f9 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF10 s20 f10 cap_cmim w=3.2u l=3.2u
XMF10 f10 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF11 s22 f11 cap_cmim w=3.2u l=3.2u
XMF11 f11 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF12 s24 f12 cap_cmim w=3.2u l=3.2u
XMF12 f12 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF13 s26 f13 cap_cmim w=3.2u l=3.2u
XMF13 f13 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF14 s28 f14 cap_cmim w=3.2u l=3.2u
XMF14 f14 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF15 s30 f15 cap_cmim w=3.2u l=3.2u
XMF15 f15 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF16 s32 f16 cap_cmim w=3.2u l=3.2u
XMF16 f16 band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_s4 s4 vss 1f
cw_s5 s5 vss 1f
cw_s6 s6 vss 1f
cw_s7 s7 vss 1f
cw_s8 s8 vss 1f
cw_s9 s9 vss 1f
cw_s10 s10 vss 1f
cw_s11 s11 vss 1f
cw_s12 s12 vss 1f
cw_s13 s13 vss 1f
cw_s14 s14 vss 1f
cw_s15 s15 vss 1f
cw_s16 s16 vss 1f
cw_s17 s17 vss 1f
cw_s18 s18 vss 1f
cw_s19 s19 vss 1f
cw_s20 s20 vss 1f
cw_s21 s21 vss 1f
cw_s22 s22 vss 1f
cw_s23 s23 vss 1f
cw_s24 s24 vss 1f
cw_s25 s25 vss 1f
cw_s26 s26 vss 1f
cw_s27 s27 vss 1f
cw_s28 s28 vss 1f
cw_s29 s29 vss 1f
cw_s30 s30 vss 1f
cw_s31 s31 vss 1f
cw_s32 s32 vss 1f
cw_in in vss 2f
cw_out out vss 3f
cw_band band vss 20f
.ends dly
