deser4 and rx_div, bytes from two strobe bursts
.include header.spice
.include cells.spice

.subckt deser4_tb_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

.subckt deser4_tb_nand a b y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMP2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN1 y a n vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN2 n b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

.subckt deser4_tb_nor a b y vdd vss
* wide pmos stack, matches the nand path within 5 ps
XMP1 p a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMP2 y b p vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMN1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMN2 y b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* free-running strobe, gated open in the low phase before each burst
Vdqs dqs vss pulse(0 {vdd} 0.5n 40p 40p 585p 1.25n)
Vdqsb dqsb vss pulse({vdd} 0 0.5n 40p 40p 585p 1.25n)
Ven en vss pwl(0 0 5.08n 0 5.12n {vdd} 67.58n {vdd} 67.62n 0 72.53n 0 72.57n {vdd}
+ 112.58n {vdd} 112.62n 0)
Venb enb vss pwl(0 {vdd} 5.08n {vdd} 5.12n 0 67.58n 0 67.62n {vdd} 72.53n {vdd} 72.57n 0
+ 112.58n 0 112.62n {vdd})
Xgr dqsb enb clkr0 vdd vss deser4_tb_nor
Xgf dqs en clkf0 vdd vss deser4_tb_nand
Xbr1 clkr0 clkr1 vdd vss deser4_tb_inv
Xbr2 clkr1 clk_r vdd vss deser4_tb_inv
Xbf1 clkf0 clkf1 vdd vss deser4_tb_inv
Xbf2 clkf1 clk_f vdd vss deser4_tb_inv
* both slicers on each clock
Cslr clk_r vss 20f
Cslf clk_f vss 20f

* reset released in the preamble and asserted again while the gate is shut
Vrst rst_src vss pwl(0 {vdd} 4.98n {vdd} 5.02n 0 67.98n 0 68.02n {vdd} 72.48n {vdd} 72.52n 0)
Rrst rst_src rst 1k

* slicer outputs, each bit valid 250 ps after its decision edge at typical
Vdr dr_src vss pwl(0p 0 5863p 0 5903p {vdd} 7113p {vdd} 7153p 0 8363p 0 8403p {vdd} 
+ 12113p {vdd} 12153p 0 14613p 0 14653p {vdd} 17113p {vdd} 17153p 0 19613p 0 19653p {vdd} 
+ 20863p {vdd} 20903p 0 22113p 0 22153p {vdd} 23363p {vdd} 23403p 0 24613p 0 24653p {vdd} 
+ 25863p {vdd} 25903p 0 27113p 0 27153p {vdd} 35863p {vdd} 35903p 0 43363p 0 43403p {vdd} 
+ 44613p {vdd} 44653p 0 50863p 0 50903p {vdd} 53363p {vdd} 53403p 0 58363p 0 58403p {vdd} 
+ 59613p {vdd} 59653p 0 60863p 0 60903p {vdd} 62113p {vdd} 62153p 0 65863p 0 65903p {vdd} 
+ 75863p {vdd} 75903p 0 78363p 0 78403p {vdd} 79613p {vdd} 79653p 0 83363p 0 83403p {vdd} 
+ 84613p {vdd} 84653p 0 85863p 0 85903p {vdd} 88363p {vdd} 88403p 0 90863p 0 90903p {vdd} 
+ 94613p {vdd} 94653p 0 95863p 0 95903p {vdd} 97113p {vdd} 97153p 0 98363p 0 98403p {vdd} 
+ 99613p {vdd} 99653p 0 102113p 0 102153p {vdd} 108363p {vdd} 108403p 0 109613p 0 
+ 109653p {vdd} 110863p {vdd} 110903p 0)
Vdf df_src vss pwl(0p 0 6488p 0 6528p {vdd} 10238p {vdd} 10278p 0 11488p 0 11528p {vdd} 
+ 12738p {vdd} 12778p 0 13988p 0 14028p {vdd} 15238p {vdd} 15278p 0 17738p 0 17778p {vdd} 
+ 23988p {vdd} 24028p 0 25238p 0 25278p {vdd} 26488p {vdd} 26528p 0 31488p 0 31528p {vdd} 
+ 35238p {vdd} 35278p 0 38988p 0 39028p {vdd} 40238p {vdd} 40278p 0 42738p 0 42778p {vdd} 
+ 43988p {vdd} 44028p 0 46488p 0 46528p {vdd} 48988p {vdd} 49028p 0 50238p 0 50278p {vdd} 
+ 52738p {vdd} 52778p 0 53988p 0 54028p {vdd} 55238p {vdd} 55278p 0 56488p 0 56528p {vdd} 
+ 58988p {vdd} 59028p 0 60238p 0 60278p {vdd} 65238p {vdd} 65278p 0 66488p 0 66528p {vdd} 
+ 73988p {vdd} 74028p 0 77738p 0 77778p {vdd} 80238p {vdd} 80278p 0 81488p 0 81528p {vdd} 
+ 82738p {vdd} 82778p 0 85238p 0 85278p {vdd} 86488p {vdd} 86528p 0 87738p 0 87778p {vdd} 
+ 91488p {vdd} 91528p 0 92738p 0 92778p {vdd} 96488p {vdd} 96528p 0 98988p 0 99028p {vdd} 
+ 101488p {vdd} 101528p 0 103988p 0 104028p {vdd} 105238p {vdd} 105278p 0 106488p 0 
+ 106528p {vdd} 107738p {vdd} 107778p 0 108988p 0 109028p {vdd} 110238p {vdd} 110278p 0 
+ 111488p 0 111528p {vdd})
Rdr dr_src dr 500
Rdf df_src df 500

Xrise dr clk_f rclk rq0 rq1 rq2 rq3 vdd vss deser4
Xfall df clk_r rclk fq0 fq1 fq2 fq3 vdd vss deser4
Xdiv clk_r clk_f rst rclk vdd vss rx_div

* byte logic inputs
Crq0 rq0 vss 2f
Crq1 rq1 vss 2f
Crq2 rq2 vss 2f
Crq3 rq3 vss 2f
Cfq0 fq0 vss 2f
Cfq1 fq1 vss 2f
Cfq2 fq2 vss 2f
Cfq3 fq3 vss 2f
Crclk rclk vss 5f

.control
tran 10p 113n
let vmid = v(vdd)[0] / 2

* clock path and skew
meas tran t_src when v(dqs)=$&vmid rise=5
meas tran t_clkr when v(clk_r)=$&vmid rise=1
meas tran t_clkf when v(clk_f)=$&vmid fall=1
let clock_delay = t_clkr - t_src
let clock_skew = t_clkf - t_clkr
echo "clock_delay = $&clock_delay"
echo "clock_skew = $&clock_skew"

* rclk follows the 4th and 5th clk_f rising edges
meas tran t_f4 when v(clk_f)=$&vmid rise=4
meas tran t_f5 when v(clk_f)=$&vmid rise=5
meas tran t_rclk1 when v(rclk)=$&vmid rise=1
meas tran t_rclk1f when v(rclk)=$&vmid fall=1
let rclk_rise_delay = t_rclk1 - t_f4
let rclk_fall_delay = t_rclk1f - t_f5
echo "rclk_rise_delay = $&rclk_rise_delay"
echo "rclk_fall_delay = $&rclk_fall_delay"
meas tran t_f4b when v(clk_f)=$&vmid rise=54
meas tran t_rclk13 when v(rclk)=$&vmid rise=13
let rclk_rise_delay2 = t_rclk13 - t_f4b
echo "rclk_rise_delay2 = $&rclk_rise_delay2"

* The enable latch of the deser4 on clk_r closes on the clk_r falling edge that
* also launches rclk, so rclk must arrive after its ckb has risen.
meas tran t_ckb4 when v(xfall.ckb)=$&vmid rise=4
meas tran t_ckb5 when v(xfall.ckb)=$&vmid rise=5
let enable_hold = t_rclk1 - t_ckb4
if t_rclk1f - t_ckb5 lt enable_hold
  let enable_hold = t_rclk1f - t_ckb5
end
echo "enable_hold = $&enable_hold"

* output latches open after the rclk rising edge
meas tran t_load_rise when v(xrise.load)=$&vmid rise=1
meas tran t_load_fall when v(xfall.load)=$&vmid rise=1
let load_rise_after_rclk = t_load_rise - t_rclk1
let load_fall_after_rclk = t_load_fall - t_rclk1
echo "load_rise_after_rclk = $&load_rise_after_rclk"
echo "load_fall_after_rclk = $&load_fall_after_rclk"

* bytes read at the rclk rising edge after their load, as the byte logic reads
* them: 10 from the first burst (rclk edges 2 to 11), 6 from the second (15 to 20)
compose bits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0
let errors = 0
let q_level_margin = vmid
let n = 0
while n < 16
  let base = 8 * n
  let k = n + 2
  if n ge 10
    let k = n + 4
  end
  let ts = -1
  meas tran ts when v(rclk)=$&vmid rise=$&k
  if ts lt 0
    let errors = errors + 8
  end
  let qv = -1
  meas tran qv find v(rq0) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 0]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(fq0) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 1]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(rq1) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 2]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(fq1) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 3]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(rq2) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 4]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(fq2) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 5]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(rq3) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 6]
    let errors = errors + 1
  end
  let qv = -1
  meas tran qv find v(fq3) at=$&ts
  let got = qv gt vmid
  let level = abs(qv - vmid)
  if level lt q_level_margin
    let q_level_margin = level
  end
  if got ne bits[base + 7]
    let errors = errors + 1
  end
  let n = n + 1
end
echo "deser_bytes = $&n"
echo "deser_errors = $&errors"
echo "q_level_margin = $&q_level_margin"
.endc
.end
