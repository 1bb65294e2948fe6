* rxfe thresholds by a decision loop on each slicer
.include header.spice
.include cells.spice

.param period=1.25n
* source over pin level, set from the operating point
.param scale=2
* Both loops first move the pin 2 mV a decision to reach their slicers' thresholds, 16 mV
* either side of vddq/4, on levels that alternate between the slicers' decisions. The pin
* then follows one loop at a time in steps of 0.4 mV a decision, long enough to cross 2.5 mV
* of hysteresis both ways, because the preamplifier keeps about 15 % of the level half a
* period earlier, which would pull each threshold towards the other's.
.param coarse_step=2m
.param coarse_decisions=8
.param fine_step=0.4m
.param fine_decisions=26
.param start={2*period}
* blocks change a quarter period before a rise slicer decision
.param rise_start={start+coarse_decisions*period-period/4}
.param fall_start={rise_start+fine_decisions*period}
.param stop={fall_start+(fine_decisions+1)*period}
.csparam period={period}
.csparam half_period={period/2}
.csparam rise_start={rise_start}
.csparam fall_start={fall_start}
.csparam stop={stop}

vdd vdd 0 {vdd}
vq vddq 0 {vddq}
rtie1 vdd tie1 100

* clk_r rises at every multiple of the period, and the rise slicer decides then
vclkr clk_rs 0 pulse(0 {vdd} {period-25p} 50p 50p {period/2-50p} {period})
vclkf clk_fs 0 pulse({vdd} 0 {period-25p} 50p 50p {period/2-50p} {period})
rclkr clk_rs clk_r 50
rclkf clk_fs clk_f 50

* loops, the pin's offset from vddq/4 in volts, falling while the slicer reads high
.param coarse_rate={coarse_step/period}
.param fine_rate={fine_step/period}
vrate_r rate_r 0 pwl(0 0 {start} 0 {start+10p} {coarse_rate} {rise_start} {coarse_rate} {rise_start+10p} {fine_rate} {fall_start} {fine_rate} {fall_start+10p} 0)
vrate_f rate_f 0 pwl(0 0 {start} 0 {start+10p} {coarse_rate} {rise_start} {coarse_rate} {rise_start+10p} 0 {fall_start} 0 {fall_start+10p} {fine_rate})
bloop_r 0 loop_r i=1n*v(rate_r)*(1-2*v(q_r)/{vdd})
cloop_r loop_r 0 1n
rloop_r loop_r 0 1g
bloop_f 0 loop_f i=1n*v(rate_f)*(1-2*v(q_f)/{vdd})
cloop_f loop_f 0 1n
rloop_f loop_f 0 1g

* the pin takes the rise loop's level at 1 and the fall loop's at 0: alternating halfway
* between decisions at first, then the rise loop's alone, then the fall loop's
valternate alternate 0 pulse(1 0 {period/4-25p} 50p 50p {period/2-50p} {period})
vcoarse coarse 0 pwl(0 1 {rise_start-25p} 1 {rise_start+25p} 0)
vrise rise 0 pwl(0 0 {rise_start-25p} 0 {rise_start+25p} 1 {fall_start-25p} 1 {fall_start+25p} 0)
bselect select 0 v=v(alternate)*v(coarse)+v(rise)
bsrc src 0 v={scale}*({vddq/4}+v(loop_f)+(v(loop_r)-v(loop_f))*v(select))

* pin of slice b behind a 50 ohm source, odt on
rsrc src inp 50
xpad inp vdd vddq 0 pad
xodt inp tie1 0 odt

* vref behind the ladder's impedance at code 8 (228 ohm of taps and about 300 ohm of switch
* tree) and its 18 pF of decoupling. The ladder's own levels are read in a deck of their own,
* because its devices would more than double the cost of this run.
vvref vref_tap 0 {vddq/4}
rvref vref_tap vref 530
cvref vref 0 18p
ven en 0 {vdd}

xrx inp vref en clk_r clk_f q_r q_f vdd 0 rxfe
* deser4 inputs
cqr q_r 0 5f
cqf q_f 0 5f

.control
op
let ratio = v(src) / v(inp)
alterparam scale = $&ratio
reset
* 20 ps steps give the thresholds within 0.3 mV of 5 ps steps at less than half the cost
tran $&half_period $&stop 0 20p
echo "period = $&period"
echo "rise_start = $&rise_start"
echo "fall_start = $&fall_start"
* every clock edge, so that each slicer's decision is read at its next edge
linearize v(src) v(inp) v(vref_tap) v(q_r) v(q_f)
wrdata rx_offset_edges.txt v(src) v(inp) v(vref_tap) v(q_r) v(q_f)
.endc
.end
