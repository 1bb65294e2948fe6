dqs_gate window and pulse count at gate_delay 2
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* ck800, and the word clock 0.3 ns after its rising edges, its edge of interest on ck800's fifth
vck ck 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rck ck ck800 100
vwclk wclk_src 0 pulse(0 {vdd} 0.3n 40p 40p 2.46n 5n)
rwclk wclk_src wclk 100

* gate_en 0.3 ns after the word-clock edge, held three word clocks
vgate gate_src 0 pwl(0 0 5.6n 0 5.65n {vdd} 20.6n {vdd} 20.65n 0)
rgate gate_src gate_en 100

* received strobe: spurious pulses while the driver is off, a static-low preamble
* from 12.19 ns, eight periods from 14.69 ns, low until 30.5 ns, then spurious pulses
vdqs dqs_src 0 pwl(0.000n 0 6.495n 0 6.545n {vdd} 7.995n {vdd} 8.045n 0 8.395n 0 8.445n {vdd} 8.545n {vdd}
+ 8.595n 0 9.095n 0 9.145n {vdd} 9.245n {vdd} 9.295n 0 14.665n 0 14.715n {vdd} 15.290n {vdd}
+ 15.340n 0 15.915n 0 15.965n {vdd} 16.540n {vdd} 16.590n 0 17.165n 0 17.215n {vdd} 17.790n {vdd}
+ 17.840n 0 18.415n 0 18.465n {vdd} 19.040n {vdd} 19.090n 0 19.665n 0 19.715n {vdd} 20.290n {vdd}
+ 20.340n 0 20.915n 0 20.965n {vdd} 21.540n {vdd} 21.590n 0 22.165n 0 22.215n {vdd} 22.790n {vdd}
+ 22.840n 0 23.415n 0 23.465n {vdd} 24.040n {vdd} 24.090n 0 30.495n 0 30.545n {vdd} 30.645n {vdd}
+ 30.695n 0 31.195n 0 31.245n {vdd} 32.495n {vdd} 32.545n 0)
rdqs dqs_src dqs 100

xgate dqs gate_en ck800 wclk 0 vdd 0 out rx_rst vdd 0 dqs_gate
* closed, as after a long idle; the latches that ck800 holds shut float at dc
.ic v(xgate.w1)={vdd} v(xgate.w2)=0 v(xgate.w2k)={vdd}
.ic v(xgate.s1)={vdd} v(xgate.s2)=0 v(xgate.p1)={vdd} v(xgate.p2)=0 v(xgate.p3)={vdd} v(xgate.p4)=0
.ic v(xgate.a1)={vdd} v(xgate.a2)=0 v(xgate.m1)=0 v(xgate.b1)={vdd} v(xgate.b2)=0 v(xgate.b3)={vdd}
.ic v(xgate.b4)=0 v(xgate.m2)=0 v(xgate.m2b)={vdd} v(xgate.c1)={vdd} v(xgate.late0)=0 v(xgate.odd)=0
.ic v(xgate.en)=0 v(xgate.d1)={vdd} v(xgate.d2)=0 v(xgate.d3)={vdd} v(xgate.d4)=0 v(xgate.d5)={vdd}
.ic v(xgate.d6)=0 v(xgate.d7)={vdd} v(xgate.d8)=0 v(xgate.d9)={vdd} v(xgate.d10)=0 v(xgate.d11)={vdd}
.ic v(xgate.late)=0 v(xgate.enqb)={vdd} v(xgate.enq)=0
* delay line input and divider reset
cout out 0 10f
crst rx_rst 0 8f

.tran 5p 37.5n

.meas tran wclk_edge when v(ck800)={vdd/2} rise=5
.meas tran open when v(xgate.enq)={vdd/2} rise=1 td=5n
.meas tran close when v(xgate.enq)={vdd/2} fall=1 td=15n
.meas tran release when v(rx_rst)={vdd/2} fall=1 td=5n
.meas tran hold when v(rx_rst)={vdd/2} rise=1 td=15n
.meas tran first_edge when v(dqs)={vdd/2} rise=1 td=11n
.meas tran last_edge when v(dqs)={vdd/2} fall=1 td=23n
.meas tran first_pass when v(out)={vdd/2} rise=1
.meas tran last_pass when v(out)={vdd/2} fall=8
.meas tran dqs_gate_open_ns param='(open-wclk_edge)*1e9'
.meas tran dqs_gate_preamble_lead_ns param='(open-first_edge+2.5e-9)*1e9'
.meas tran dqs_gate_preamble_lag_ns param='(first_edge-open)*1e9'
.meas tran dqs_gate_close_after_last_ns param='(close-last_edge)*1e9'
.meas tran dqs_gate_release_ps param='(release-open)*1e12'
.meas tran dqs_gate_rst_hold_ns param='(hold-close)*1e9'
.meas tran dqs_gate_rst_after_last_ns param='(hold-last_pass)*1e9'
.meas tran dqs_gate_delay_ps param='(first_pass-first_edge)*1e12'

.control
run
* pulses at out and the narrowest high and low times
let level = v(vdd)[0] / 2
let x = v(out)
let t = time
let n = length(t)
let pulses = 0
let tr = 0
let tf = 0
let min_high = 1
let min_low = 1
let i = 1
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
let dqs_gate_pulses = pulses
let dqs_gate_min_high_ps = min_high * 1e12
let dqs_gate_min_low_ps = min_low * 1e12
print dqs_gate_pulses dqs_gate_min_high_ps dqs_gate_min_low_ps
.endc
.end
