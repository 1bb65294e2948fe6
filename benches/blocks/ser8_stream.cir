ser8 serialiser: PRBS7 bytes, DQS preamble, clock gate and reset alignment
.include header.spice
.include cells.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}

* bench clock and reset
vck ck_src 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rck ck_src ck800 50
vrst rst_src 0 pwl(0 0 6n 0 6.1n {vdd} 12.1n {vdd} 12.2n 0)
rrst rst_src rst 1k

* word k is bits 8k to 8k+7 of PRBS7 (x^7+x^6+1, seed all ones), d0 first
* each word changes 0.3 ns after the wclk edge that launches it at typical, and ser8_launch_ps gives the offset at the corner run;
* ser8 takes it half a word later
vd0 d0_src 0 pwl(0n 0 30.79n 0 30.85n {vdd} 35.79n {vdd} 35.85n 0 40.79n 0 40.85n {vdd} 45.79n {vdd} 45.85n 0 60.79n 0 60.85n {vdd} 80.79n {vdd} 80.85n 0)
vd1 d1_src 0 pwl(0n 0 30.79n 0 30.85n {vdd} 35.79n {vdd} 35.85n 0 40.79n 0 40.85n {vdd} 50.79n {vdd} 50.85n 0 60.79n 0 60.85n {vdd} 75.79n {vdd} 75.85n 0 80.79n 0 80.85n {vdd})
vd2 d2_src 0 pwl(0n 0 25.79n 0 25.85n {vdd} 50.79n {vdd} 50.85n 0 55.79n 0 55.85n {vdd} 60.79n {vdd} 60.85n 0 80.79n 0 80.85n {vdd})
vd3 d3_src 0 pwl(0n 0 30.79n 0 30.85n {vdd} 35.79n {vdd} 35.85n 0 45.79n 0 45.85n {vdd} 50.79n {vdd} 50.85n 0 60.79n 0 60.85n {vdd} 70.79n {vdd} 70.85n 0 75.79n 0 75.85n {vdd})
vd4 d4_src 0 pwl(0n 0 20.79n 0 20.85n {vdd} 30.79n {vdd} 30.85n 0 35.79n 0 35.85n {vdd} 55.79n {vdd} 55.85n 0 60.79n 0 60.85n {vdd} 70.79n {vdd} 70.85n 0)
vd5 d5_src 0 pwl(0n 0 20.79n 0 20.85n {vdd} 25.79n {vdd} 25.85n 0 35.79n 0 35.85n {vdd} 40.79n {vdd} 40.85n 0 45.79n 0 45.85n {vdd} 60.79n {vdd} 60.85n 0 65.79n 0 65.85n {vdd} 80.79n {vdd} 80.85n 0)
vd6 d6_src 0 pwl(0n {vdd} 20.79n {vdd} 20.85n 0 30.79n 0 30.85n {vdd} 35.79n {vdd} 35.85n 0 40.79n 0 40.85n {vdd} 45.79n {vdd} 45.85n 0 50.79n 0 50.85n {vdd} 55.79n {vdd} 55.85n 0 60.79n 0 60.85n {vdd})
vd7 d7_src 0 pwl(0n 0 45.79n 0 45.85n {vdd} 50.79n {vdd} 50.85n 0 75.79n 0 75.85n {vdd})
vtx tx_src 0 pwl(0n 0 25.79n 0 25.85n {vdd} 75.79n {vdd} 75.85n 0)
vdqe dqe_src 0 pwl(0n 0 30.79n 0 30.85n {vdd} 70.79n {vdd} 70.85n 0)
rtx tx_src tx_en 1k
rdqe dqe_src dqs_en 1k
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k

* second instance shares clock and reset only
xser1 ck800 rst tx_en dqs_en d0 d1 d2 d3 d4 d5 d6 d7 wclk1 dq1 dqs1 dqsb1 txon1 vdd 0 ser8
xser2 ck800 rst 0 0 0 0 0 0 0 0 0 0 wclk2 dq2 dqs2 dqsb2 txon2 vdd 0 ser8

* predriver inputs, their enables and the logic clock tree
cdq1 dq1 0 10f
ctxon1 txon1 0 75f
ctxon2 txon2 0 75f
cdqs1 dqs1 0 10f
cdqsb1 dqsb1 0 10f
cwclk1 wclk1 0 20f
cdq2 dq2 0 10f
cdqs2 dqs2 0 10f
cdqsb2 dqsb2 0 10f
cwclk2 wclk2 0 20f

* the two dividers start two ck800 cycles apart
.ic v(xser1.ck400)=0 v(xser1.div4)=0 v(xser2.ck400)=0 v(xser2.div4)=1
.ic v(xser1.rst_high)=0 v(xser1.rst_low)={vdd} v(xser2.rst_high)=0 v(xser2.rst_low)={vdd}

.control
tran 5p 80n
let hv = supply / 2
let ui = 625p

* wclk phase before and after the common reset
meas tran wclk1_early when v(wclk1)=$&hv rise=1 td=1n
meas tran wclk2_early when v(wclk2)=$&hv rise=1 td=1n
meas tran wclk1_late when v(wclk1)=$&hv rise=1 td=20n
meas tran wclk2_late when v(wclk2)=$&hv rise=1 td=20n
let phase_before = (wclk2_early - wclk1_early) / 1p
let phase_after = (wclk2_late - wclk1_late) / 1p

* ck800 rising edges from rst release up to the first wclk rise
meas tran rst_release when v(rst)=$&hv fall=1 td=7n
meas tran wclk_first when v(wclk1)=$&hv rise=1 td=$&rst_release
let edges = 0
let k = 1
while k le 5
  meas tran ck_edge when v(ck800)=$&hv rise=$&k td=$&rst_release
  if ck_edge lt wclk_first
    let edges = edges + 1
  end
  let k = k + 1
end

* word 3 opens the strobe, and its d0 is the first dqs rise
meas tran dqs_first when v(dqs1)=$&hv rise=1 td=20n
let tref = dqs_first - 5n
let tstart = dqs_first - 200p
meas tran dq_first when v(dq1)=$&hv rise=1 td=$&tstart
let tstart = dq_first - 4.8n
meas tran wclk_launch when v(wclk1)=$&hv rise=1 td=$&tstart
meas tran d0_launch when v(d0)=$&hv rise=1 td=$&wclk_launch
let latency = (dq_first - wclk_launch) / 1p
let launch = (d0_launch - wclk_launch) / 1p

* expected bits of words 2 to 11
compose expected values 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
let nbits = length(expected)

* dq against dqs, and dqs against dqsb, at every bit boundary of words 3 to 10
let skew = 0
let skew_c = 0
let k = 8
while k lt 72
  let tstart = tref + k * ui - 200p
  meas tran dqs_edge when v(dqs1)=$&hv cross=1 td=$&tstart
  meas tran dqsb_edge when v(dqsb1)=$&hv cross=1 td=$&tstart
  if abs(dqsb_edge - dqs_edge) gt skew_c
    let skew_c = abs(dqsb_edge - dqs_edge)
  end
  if expected[k] ne expected[k - 1]
    meas tran dq_edge when v(dq1)=$&hv cross=1 td=$&tstart
    if abs(dq_edge - dqs_edge) gt skew
      let skew = abs(dq_edge - dqs_edge)
    end
  end
  let k = k + 1
end

* gate shut before word 2 and after word 11
let tlast = tref + 79.5 * ui
let topen = tref - 100p
meas tran pre_max max v(dq1) from=17n to=$&topen
meas tran pre_min min v(dq1) from=17n to=$&topen
meas tran post_max max v(dq1) from=$&tlast to=80n
meas tran post_min min v(dq1) from=$&tlast to=80n
meas tran pre_dqs max v(dqs1) from=17n to=$&topen
meas tran post_dqs max v(dqs1) from=$&tlast to=80n
meas tran post_dqsb min v(dqsb1) from=$&tlast to=80n
let gated_swing = pre_max - pre_min
if post_max - post_min gt gated_swing
  let gated_swing = post_max - post_min
end
let gated_dqs = pre_dqs
if post_dqs gt gated_dqs
  let gated_dqs = post_dqs
end
let idle_wclk = 0
let k = 1
while k le 3
  meas tran wclk_idle when v(wclk1)=$&hv rise=$&k td=17n
  if wclk_idle lt topen
    let idle_wclk = idle_wclk + 1
  end
  let k = k + 1
end

* sampled bits and mux setup on a uniform time grid
set main = $curplot
linearize v(dq1) v(dqs1) v(dqsb1) v(xser1.ckg) v(xser1.even_bit_b) v(xser1.odd_bit_b) v(xser1.strobe_b)
let hv = {$main}.hv
let ui = {$main}.ui
let tref = {$main}.tref
let tend = {$main}.dqs_first + 40n
let expected = {$main}.expected
let nbits = length(expected)
let step = time[1] - time[0]
let dq = v(dq1)
let dqs = v(dqs1)
let dqsb = v(dqsb1)
let bit_errors = 0
let strobe_errors = 0
let k = 0
while k lt nbits
  let index = floor((tref + (k + 0.5) * ui) / step + 0.5)
  if (dq[index] gt hv) ne expected[k]
    let bit_errors = bit_errors + 1
  end
  let strobe = 0
  if k ge 8 and k lt 72 and k % 2 eq 0
    let strobe = 1
  end
  if (dqs[index] gt hv) ne strobe
    let strobe_errors = strobe_errors + 1
  end
  if (dqsb[index] gt hv) eq strobe
    let strobe_errors = strobe_errors + 1
  end
  let k = k + 1
end

* mux setup: widest window before the selecting ckg edge in which no mux input moves
let last = length(time) - 2
let depth = 120
let next = depth + 1
let final = last + 1
let active = time[$&depth,$&last] gt tref and time[$&depth,$&last] lt tend
let ckg = v(xser1.ckg) gt hv
let rise = ckg[$&next,$&final] gt ckg[$&depth,$&last]
let fall = ckg[$&next,$&final] lt ckg[$&depth,$&last]
let rise = rise and active
let fall = fall and active
let setup_steps = depth
let index = 0
foreach node even_bit_b strobe_b odd_bit_b
  let level = v(xser1.$node) gt hv
  let moved = rise * 0
  let j = 0
  while j lt depth
    let lo = depth - j
    let hi = last - j
    let lo_next = lo + 1
    let hi_next = hi + 1
    let moved = moved or (level[$&lo_next,$&hi_next] ne level[$&lo,$&hi])
    if index eq 2
      let hits = mean(moved and fall)
    else
      let hits = mean(moved and rise)
    end
    if hits gt 0 and j lt setup_steps
      let setup_steps = j
    end
    let j = j + 1
  end
  let index = index + 1
end
let setup = setup_steps * step / 1p

* results
let skew = {$main}.skew / 1p
let skew_c = {$main}.skew_c / 1p
foreach name latency launch phase_before phase_after edges gated_swing post_max gated_dqs post_dqsb idle_wclk
  let $name = {$main}.$name
end
echo "ser8_bits_checked = $&nbits"
echo "ser8_bit_errors = $&bit_errors"
echo "ser8_strobe_errors = $&strobe_errors"
echo "ser8_dq_dqs_skew_ps = $&skew"
echo "ser8_dqs_dqsb_skew_ps = $&skew_c"
echo "ser8_latency_ps = $&latency"
echo "ser8_launch_ps = $&launch"
echo "ser8_mux_setup_ps = $&setup"
echo "ser8_wclk_phase_before_ps = $&phase_before"
echo "ser8_wclk_phase_ps = $&phase_after"
echo "ser8_reset_to_wclk_edges = $&edges"
echo "ser8_gated_dq_swing_v = $&gated_swing"
echo "ser8_gated_dq_v = $&post_max"
echo "ser8_gated_dqs_max_v = $&gated_dqs"
echo "ser8_gated_dqsb_min_v = $&post_dqsb"
echo "ser8_idle_wclk_edges = $&idle_wclk"
.endc
.end
