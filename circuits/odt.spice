.subckt odt pad en vss

* 43 ohm of rppd, the switch adds about 7 ohm
XR1 pad tail vss rppd w=13.6u l=2u
* 100 um keeps the switch below 20 % of the total at the slow corner
XMS tail en vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u

cw_en en vss 2f
cw_tail tail vss 3f
.ends odt
