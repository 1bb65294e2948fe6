dqs_gate in the strobe path from the pads to the divider
.include header.spice
.include cells.spice

* No operating point is found for the whole path at the fast corner, so the
* run starts from zero with the supply ramping up.
.option rshunt=1e12

* supply net named apart from the vdd parameter, as the delay line needs
vcore vcore 0 pwl(0 0 1n {vdd})

vck ck 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rck ck ck800 100
* the word clock 0.3 ns after ck800's rising edges, and gate_en 0.3 ns after its second edge
vwclk wclk_src 0 pulse(0 {vdd} 0.3n 40p 40p 2.46n 5n)
rwclk wclk_src wclk 100
vgate gate_src 0 pwl(0 0 5.6n 0 5.65n {vdd} 20.6n {vdd} 20.65n 0)
rgate gate_src gate_en 100
vcal cal 0 0
ven en 0 pwl(0 0 1n {vdd})

* strobe pads: driver off, preamble from 10.52 ns, eight periods from 17.02 ns,
* driven low until 36.5 ns, driver off again
vt srct 0 pwl(0.000n 0 10.520n 0 10.690n 0 16.935n 0 17.105n {vddq} 17.560n {vddq} 17.730n 0 18.185n 0
+ 18.355n {vddq} 18.810n {vddq} 18.980n 0 19.435n 0 19.605n {vddq} 20.060n {vddq} 20.230n 0 20.685n 0
+ 20.855n {vddq} 21.310n {vddq} 21.480n 0 21.935n 0 22.105n {vddq} 22.560n {vddq} 22.730n 0 23.185n 0
+ 23.355n {vddq} 23.810n {vddq} 23.980n 0 24.435n 0 24.605n {vddq} 25.060n {vddq} 25.230n 0 25.685n 0
+ 25.855n {vddq} 26.310n {vddq} 26.480n 0 36.520n 0 36.690n 0)
vc srcc 0 pwl(0.000n 0 10.520n 0 10.690n {vddq} 16.935n {vddq} 17.105n 0 17.560n 0 17.730n {vddq} 18.185n {vddq}
+ 18.355n 0 18.810n 0 18.980n {vddq} 19.435n {vddq} 19.605n 0 20.060n 0 20.230n {vddq} 20.685n {vddq}
+ 20.855n 0 21.310n 0 21.480n {vddq} 21.935n {vddq} 22.105n 0 22.560n 0 22.730n {vddq} 23.185n {vddq}
+ 23.355n 0 23.810n 0 23.980n {vddq} 24.435n {vddq} 24.605n 0 25.060n 0 25.230n {vddq} 25.685n {vddq}
+ 25.855n 0 26.310n 0 26.480n {vddq} 36.520n {vddq} 36.690n 0)
rdt srct dqs_t 50
rdc srcc dqs_c 50
rtt dqs_t 0 50
rtc dqs_c 0 50
cpt dqs_t 0 200f
cpc dqs_c 0 200f

xrx dqs_t dqs_c en dqs vcore 0 dqs_rx
xgate dqs gate_en ck800 wclk 0 vcore 0 gated rx_rst vcore 0 dqs_gate
xdly gated delayed band
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
+ u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47
+ u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63
+ u64 u65 u66 u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79
+ u80 u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94 u95
+ u96 u97 u98 u99 u100 u101 u102 u103 u104 u105 u106 u107 u108 u109 u110 u111
+ u112 u113 u114 u115 u116 u117 u118 u119 u120 u121 u122 u123 u124 u125 u126 u127
+ vcore 0 dly
xbuf delayed wclk cal clk_r clk_f vcore 0 clkbuf
xdiv clk_r clk_f rx_rst rclk vcore 0 rx_div
* slicer and deserialiser clock inputs
cr clk_r 0 25f
cf clk_f 0 25f
crclk rclk 0 10f

* delay code 64, full band
vband band 0 0
vu0 u0 0 {vdd}
vu1 u1 0 {vdd}
vu2 u2 0 {vdd}
vu3 u3 0 {vdd}
vu4 u4 0 {vdd}
vu5 u5 0 {vdd}
vu6 u6 0 {vdd}
vu7 u7 0 {vdd}
vu8 u8 0 {vdd}
vu9 u9 0 {vdd}
vu10 u10 0 {vdd}
vu11 u11 0 {vdd}
vu12 u12 0 {vdd}
vu13 u13 0 {vdd}
vu14 u14 0 {vdd}
vu15 u15 0 {vdd}
vu16 u16 0 {vdd}
vu17 u17 0 {vdd}
vu18 u18 0 {vdd}
vu19 u19 0 {vdd}
vu20 u20 0 {vdd}
vu21 u21 0 {vdd}
vu22 u22 0 {vdd}
vu23 u23 0 {vdd}
vu24 u24 0 {vdd}
vu25 u25 0 {vdd}
vu26 u26 0 {vdd}
vu27 u27 0 {vdd}
vu28 u28 0 {vdd}
vu29 u29 0 {vdd}
vu30 u30 0 {vdd}
vu31 u31 0 {vdd}
vu32 u32 0 {vdd}
vu33 u33 0 {vdd}
vu34 u34 0 {vdd}
vu35 u35 0 {vdd}
vu36 u36 0 {vdd}
vu37 u37 0 {vdd}
vu38 u38 0 {vdd}
vu39 u39 0 {vdd}
vu40 u40 0 {vdd}
vu41 u41 0 {vdd}
vu42 u42 0 {vdd}
vu43 u43 0 {vdd}
vu44 u44 0 {vdd}
vu45 u45 0 {vdd}
vu46 u46 0 {vdd}
vu47 u47 0 {vdd}
vu48 u48 0 {vdd}
vu49 u49 0 {vdd}
vu50 u50 0 {vdd}
vu51 u51 0 {vdd}
vu52 u52 0 {vdd}
vu53 u53 0 {vdd}
vu54 u54 0 {vdd}
vu55 u55 0 {vdd}
vu56 u56 0 {vdd}
vu57 u57 0 {vdd}
vu58 u58 0 {vdd}
vu59 u59 0 {vdd}
vu60 u60 0 {vdd}
vu61 u61 0 {vdd}
vu62 u62 0 {vdd}
vu63 u63 0 {vdd}
vu64 u64 0 0
vu65 u65 0 0
vu66 u66 0 0
vu67 u67 0 0
vu68 u68 0 0
vu69 u69 0 0
vu70 u70 0 0
vu71 u71 0 0
vu72 u72 0 0
vu73 u73 0 0
vu74 u74 0 0
vu75 u75 0 0
vu76 u76 0 0
vu77 u77 0 0
vu78 u78 0 0
vu79 u79 0 0
vu80 u80 0 0
vu81 u81 0 0
vu82 u82 0 0
vu83 u83 0 0
vu84 u84 0 0
vu85 u85 0 0
vu86 u86 0 0
vu87 u87 0 0
vu88 u88 0 0
vu89 u89 0 0
vu90 u90 0 0
vu91 u91 0 0
vu92 u92 0 0
vu93 u93 0 0
vu94 u94 0 0
vu95 u95 0 0
vu96 u96 0 0
vu97 u97 0 0
vu98 u98 0 0
vu99 u99 0 0
vu100 u100 0 0
vu101 u101 0 0
vu102 u102 0 0
vu103 u103 0 0
vu104 u104 0 0
vu105 u105 0 0
vu106 u106 0 0
vu107 u107 0 0
vu108 u108 0 0
vu109 u109 0 0
vu110 u110 0 0
vu111 u111 0 0
vu112 u112 0 0
vu113 u113 0 0
vu114 u114 0 0
vu115 u115 0 0
vu116 u116 0 0
vu117 u117 0 0
vu118 u118 0 0
vu119 u119 0 0
vu120 u120 0 0
vu121 u121 0 0
vu122 u122 0 0
vu123 u123 0 0
vu124 u124 0 0
vu125 u125 0 0
vu126 u126 0 0
vu127 u127 0 0

.tran 10p 41.5n uic

.meas tran first_pad when v(dqs_t)=v(dqs_c) rise=1 td=14n
.meas tran first_clk when v(clk_r)={vdd/2} rise=1 td=14n
.meas tran last_clk when v(clk_r)={vdd/2} fall=8 td=14n
.meas tran open when v(xgate.enq)={vdd/2} rise=1 td=10n
.meas tran release when v(rx_rst)={vdd/2} fall=1 td=10n
.meas tran hold when v(rx_rst)={vdd/2} rise=1 td=20n
.meas tran first_rclk when v(rclk)={vdd/2} rise=1 td=10n
.meas tran dqs_path_delay_ns param='(first_clk-first_pad)*1e9'
.meas tran dqs_path_release_lead_ns param='(first_clk-release)*1e9'
.meas tran dqs_path_hold_after_last_ns param='(hold-last_clk)*1e9'
.meas tran dqs_path_first_rclk_ns param='(first_rclk-first_clk)*1e9'

.control
run
* clk_r and rclk pulses and the narrowest clk_r high and low times, counted
* once the supply is up and the strobe path has parked
let level = v(vcore)[length(time)-1] / 2
let t = time
let n = length(t)
let start = 1
while t[start] < 12e-9
  let start = start + 1
end
let x = v(clk_r)
let pulses = 0
let tr = 0
let tf = 0
let min_high = 1
let min_low = 1
let i = start
while i < n
  if x[i-1] < level
    if x[i] >= level
      let tr = t[i-1] + (level - x[i-1]) / (x[i] - x[i-1]) * (t[i] - t[i-1])
      let pulses = pulses + 1
      if tf > 0
        if tr - tf < min_low
          let min_low = tr - tf
        end
      end
    end
  end
  if x[i-1] >= level
    if x[i] < level
      let tf = t[i-1] + (level - x[i-1]) / (x[i] - x[i-1]) * (t[i] - t[i-1])
      if tf - tr < min_high
        let min_high = tf - tr
      end
    end
  end
  let i = i + 1
end
let y = v(rclk)
let words = 0
let i = start
while i < n
  if y[i-1] < level
    if y[i] >= level
      let words = words + 1
    end
  end
  let i = i + 1
end
let dqs_path_clk_pulses = pulses
let dqs_path_rclk_pulses = words
let dqs_path_min_high_ps = min_high * 1e12
let dqs_path_min_low_ps = min_low * 1e12
print dqs_path_clk_pulses dqs_path_rclk_pulses dqs_path_min_high_ps dqs_path_min_low_ps
.endc
.end
