.subckt pad pad vdd vddq vss

* bondpad plate, the kit's bondpad model carries no capacitance
XC1 pad vss cap_cmim w=10.5u l=10.5u

* esd clamps
* 20 um each at twice the minimum length, so the junctions leave most of the 200 fF to the plate
* the pmos well goes to vdd, not vddq, so its drain junction stays reverse biased by about 1 V at any pad level and adds little, nearly constant capacitance
XMN pad vss vss vss sg13_lv_nmos w=20u l=0.26u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMP pad vdd vdd vdd sg13_lv_pmos w=20u l=0.26u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u

cw_pad pad vss 10f
cw_vddq vddq vss 2f
.ends pad
