rx_div word boundary after reset, reset taken while rclk is high
.include header.spice
.include cells.spice

.subckt rx_div_tb_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

.subckt rx_div_tb_nand a b y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMP2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN1 y a n vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN2 n b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

.subckt rx_div_tb_nor a b y vdd vss
* wide pmos stack, matches the nand path within 5 ps
XMP1 p a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMP2 y b p vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMN1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN2 y b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* strobe gated open for 12 periods from 4.25 ns, shut with rclk high, and
* opened again for 9 periods from 26.75 ns
Vdqs dqs vss pulse(0 {vdd} 0.5n 40p 40p 585p 1.25n)
Vdqsb dqsb vss pulse({vdd} 0 0.5n 40p 40p 585p 1.25n)
Ven en vss pwl(0 0 3.78n 0 3.82n {vdd} 18.98n {vdd} 19.02n 0 26.28n 0 26.32n {vdd} 37.48n {vdd} 37.52n 0)
Venb enb vss pwl(0 {vdd} 3.78n {vdd} 3.82n 0 18.98n 0 19.02n {vdd} 26.28n {vdd} 26.32n 0 37.48n 0 37.52n {vdd})
Xgr dqsb enb clkr0 vdd vss rx_div_tb_nor
Xgf dqs en clkf0 vdd vss rx_div_tb_nand
Xbr1 clkr0 clkr1 vdd vss rx_div_tb_inv
Xbr2 clkr1 clk_r vdd vss rx_div_tb_inv
Xbf1 clkf0 clkf1 vdd vss rx_div_tb_inv
Xbf2 clkf1 clk_f vdd vss rx_div_tb_inv
* slicers and both deser4 clock inputs
Cldr clk_r vss 35f
Cldf clk_f vss 35f

Vrst rst_src vss pwl(0 {vdd} 3.68n {vdd} 3.72n 0 20.98n 0 21.02n {vdd} 26.18n {vdd} 26.22n 0)
Rrst rst_src rst 1k

Xdiv clk_r clk_f rst rclk vdd vss rx_div
* two deser4 enable inputs and the byte logic
Crclk rclk vss 8f

.control
tran 5p 38n
let vmid = v(vdd)[0] / 2

* rclk rises after the 4th, 8th and 12th clk_f rising edges of each burst
meas tran tf4 when v(clk_f)=$&vmid rise=4
meas tran tr1 when v(rclk)=$&vmid rise=1
meas tran tf12 when v(clk_f)=$&vmid rise=12
meas tran tr3 when v(rclk)=$&vmid rise=3
meas tran tf16 when v(clk_f)=$&vmid rise=16
meas tran tr4 when v(rclk)=$&vmid rise=4
meas tran tf20 when v(clk_f)=$&vmid rise=20
meas tran tr5 when v(rclk)=$&vmid rise=5
let rclk_first = tr1 - tf4
let rclk_third = tr3 - tf12
let rclk_first_rearmed = tr4 - tf16
let rclk_second_rearmed = tr5 - tf20
echo "rclk_first = $&rclk_first"
echo "rclk_third = $&rclk_third"
echo "rclk_first_rearmed = $&rclk_first_rearmed"
echo "rclk_second_rearmed = $&rclk_second_rearmed"

* reset taken with the strobe parked and rclk high
meas tran trst when v(rst)=$&vmid rise=1
meas tran tr3f when v(rclk)=$&vmid fall=3
let rclk_reset_delay = tr3f - trst
echo "rclk_reset_delay = $&rclk_reset_delay"

* rclk stays low while reset is held and until the 4th clk_f rising edge
meas tran rclk_max_reset max v(rclk) from=0 to=$&tf4
meas tran rclk_max_rearm max v(rclk) from=22n to=$&tf16
.endc
.end
