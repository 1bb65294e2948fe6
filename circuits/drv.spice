.subckt drv pad gu gu0 gu1 gu2 gu3 gu4 gu5 gu6 gd gd0 gd1 gd2 gd3 gd4 gd5 gd6 vddq vss

* pull-up legs, 0.32 um fingers
* base of 58 fingers centres the code range between slow and fast
XMU vddq gu pad vss sg13_lv_nmos w=18.56u l=0.13u ng=58 ad=3.622p as=3.526p pd=41.84u ps=40.6u
XMU0 vddq gu0 pad vss sg13_lv_nmos w=0.32u l=0.13u ad=0.1088p as=0.1088p pd=1.32u ps=1.32u
XMU1 vddq gu1 pad vss sg13_lv_nmos w=0.64u l=0.13u ng=2 ad=0.2176p as=0.1216p pd=2.64u ps=1.4u
XMU2 vddq gu2 pad vss sg13_lv_nmos w=1.28u l=0.13u ng=4 ad=0.3392p as=0.2432p pd=4.04u ps=2.8u
XMU3 vddq gu3 pad vss sg13_lv_nmos w=2.56u l=0.13u ng=8 ad=0.5824p as=0.4864p pd=6.84u ps=5.6u
XMU4 vddq gu4 pad vss sg13_lv_nmos w=5.12u l=0.13u ng=16 ad=1.069p as=0.9728p pd=12.44u ps=11.2u
XMU5 vddq gu5 pad vss sg13_lv_nmos w=10.24u l=0.13u ng=32 ad=2.042p as=1.946p pd=23.64u ps=22.4u
XMU6 vddq gu6 pad vss sg13_lv_nmos w=20.48u l=0.13u ng=64 ad=3.987p as=3.891p pd=46.04u ps=44.8u

* pull-down legs, 0.2 um fingers
* base of 30 fingers, one finger is 1.6 % of 50 ohm at fast
XMD pad gd vss vss sg13_lv_nmos w=6u l=0.13u ng=30 ad=1.14p as=1.2p pd=17.4u ps=18.4u
XMD0 pad gd0 vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMD1 pad gd1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.076p as=0.136p pd=1.16u ps=2.16u
XMD2 pad gd2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=4 ad=0.152p as=0.212p pd=2.32u ps=3.32u
XMD3 pad gd3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=8 ad=0.304p as=0.364p pd=4.64u ps=5.64u
XMD4 pad gd4 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=16 ad=0.608p as=0.668p pd=9.28u ps=10.28u
XMD5 pad gd5 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=32 ad=1.216p as=1.276p pd=18.56u ps=19.56u
XMD6 pad gd6 vss vss sg13_lv_nmos w=12.8u l=0.13u ng=64 ad=2.432p as=2.492p pd=37.12u ps=38.12u

cw_pad pad vss 6f
.ends drv
