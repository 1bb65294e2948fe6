* rxfe alone: resolve time at vref +-20 mV, both slicers, both polarities

.param vcentre={vddq/4}
.param overdrive=20m
.param ts1=6.8n
.param ts2=11.8n

vdd vdd 0 {vdd}
ven en 0 {vdd}

* 800 MHz strobes, clk_r rises at 1.025 ns
vclkr clk_rs 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
vclkf clk_fs 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
rclkr clk_rs clk_r 50
rclkf clk_fs clk_f 50

* data steps just after each fall-slicer decision, behind a 50 ohm source
vin src 0 pwl(0 {vcentre+overdrive} {ts1} {vcentre+overdrive} {ts1+100p} {vcentre-overdrive}
+ {ts2} {vcentre-overdrive} {ts2+100p} {vcentre+overdrive})
rsrc src inp 50

* vref as the ladder gives it at code 8: 228 ohm of taps and about 300 ohm of
* switch tree, with the ladder's 18 pF of decoupling at the output
vref vref_s 0 {vcentre}
rvref vref_s vref 530
cvref vref 0 18p

xrx inp vref en clk_r clk_f q_r q_f vdd 0 rxfe
* deser4 flop inputs
cqr q_r 0 5f
cqf q_f 0 5f

.control
tran 5p 16n
let half = v(vdd)[0] / 2
meas tran rise_low trig v(clk_r) val=$&half rise=1 td=6.8n targ v(q_r) val=$&half fall=1 td=6.8n
meas tran fall_low trig v(clk_f) val=$&half rise=1 td=6.8n targ v(q_f) val=$&half fall=1 td=6.8n
meas tran rise_high trig v(clk_r) val=$&half rise=1 td=11.8n targ v(q_r) val=$&half rise=1 td=11.8n
meas tran fall_high trig v(clk_f) val=$&half rise=1 td=11.8n targ v(q_f) val=$&half rise=1 td=11.8n
let worst = rise_low
if rise_high > worst
  let worst = rise_high
end
if fall_low > worst
  let worst = fall_low
end
if fall_high > worst
  let worst = fall_high
end
let rx_resolve_ps = worst * 1e12
echo "rx_resolve_ps = $&rx_resolve_ps"
.endc
.end
