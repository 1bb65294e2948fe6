* vref ripple at the preamplifier input under prbs7 at the pad
.include header.spice
.include cells.spice

.param swing=200m
* source levels over pad levels, set from the operating point
.param scale=2
.param high={scale*swing}
* the ladder recovers from the start-up pattern for 64 ns, then one whole prbs7 period is measured
.param settle=64n
.param period={127*625p}
.csparam settle={settle}
.csparam period={period}
.csparam stop={settle+period}

vdd vdd 0 {vdd}
vq vddq 0 {vddq}
rtie1 vdd tie1 100
rtie0 tie0 0 100

vclkr clk_rs 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
vclkf clk_fs 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
rclkr clk_rs clk_r 50
rclkf clk_fs clk_f 50

* prbs7 (x^7 + x^6 + 1, seed 0x7f) at 625 ps, bit k centred on 1 ns + k * 625 ps.
* 170 ps linear ramps give about 100 ps from 20 to 80 % at the pad.
vsrc src 0 pwl(
+ 0.0000n {high} 4.9775n {high} 5.1475n 0 8.7275n 0 8.8975n {high} 9.3525n {high} 9.5225n 0
+ 12.4775n 0 12.6475n {high} 13.7275n {high} 13.8975n 0 16.2275n 0 16.3975n {high} 16.8525n {high}
+ 17.0225n 0 17.4775n 0 17.6475n {high} 18.1025n {high} 18.2725n 0 19.9775n 0 20.1475n {high}
+ 22.4775n {high} 22.6475n 0 23.7275n 0 23.8975n {high} 24.3525n {high} 24.5225n 0 26.2275n 0
+ 26.3975n {high} 26.8525n {high} 27.0225n 0 27.4775n 0 27.6475n {high} 28.7275n {high} 28.8975n 0
+ 29.9775n 0 30.1475n {high} 31.8525n {high} 32.0225n 0 32.4775n 0 32.6475n {high} 33.1025n {high}
+ 33.2725n 0 33.7275n 0 33.8975n {high} 34.3525n {high} 34.5225n 0 35.6025n 0 35.7725n {high}
+ 38.7275n {high} 38.8975n 0 39.3525n 0 39.5225n {high} 39.9775n {high} 40.1475n 0 42.4775n 0
+ 42.6475n {high} 44.3525n {high} 44.5225n 0 46.2275n 0 46.3975n {high} 46.8525n {high} 47.0225n 0
+ 48.1025n 0 48.2725n {high} 48.7275n {high} 48.8975n 0 49.9775n 0 50.1475n {high} 51.2275n {high}
+ 51.3975n 0 51.8525n 0 52.0225n {high} 53.1025n {high} 53.2725n 0 53.7275n 0 53.8975n {high}
+ 54.3525n {high} 54.5225n 0 54.9775n 0 55.1475n {high} 56.2275n {high} 56.3975n 0 56.8525n 0
+ 57.0225n {high} 59.3525n {high} 59.5225n 0 59.9775n 0 60.1475n {high} 61.2275n {high} 61.3975n 0
+ 63.1025n 0 63.2725n {high} 64.3525n {high} 64.5225n 0 64.9775n 0 65.1475n {high} 65.6025n {high}
+ 65.7725n 0 66.8525n 0 67.0225n {high} 67.4775n {high} 67.6475n 0 68.1025n 0 68.2725n {high}
+ 69.9775n {high} 70.1475n 0 70.6025n 0 70.7725n {high} 72.4775n {high} 72.6475n 0 73.7275n 0
+ 73.8975n {high} 74.9775n {high} 75.1475n 0 76.2275n 0 76.3975n {high} 76.8525n {high} 77.0225n 0
+ 77.4775n 0 77.6475n {high} 78.1025n {high} 78.2725n 0 78.7275n 0 78.8975n {high} 79.3525n {high}
+ 79.5225n 0 79.9775n 0 80.1475n {high} 84.3525n {high} 84.5225n 0 88.1025n 0 88.2725n {high}
+ 88.7275n {high} 88.8975n 0 91.8525n 0 92.0225n {high} 93.1025n {high} 93.2725n 0 95.6025n 0
+ 95.7725n {high} 96.2275n {high} 96.3975n 0 96.8525n 0 97.0225n {high} 97.4775n {high} 97.6475n 0
+ 99.3525n 0 99.5225n {high} 101.8525n {high} 102.0225n 0 103.1025n 0 103.2725n {high}
+ 103.7275n {high} 103.8975n 0 105.6025n 0 105.7725n {high} 106.2275n {high} 106.3975n 0 106.8525n 0
+ 107.0225n {high} 108.1025n {high} 108.2725n 0 109.3525n 0 109.5225n {high} 111.2275n {high}
+ 111.3975n 0 111.8525n 0 112.0225n {high} 112.4775n {high} 112.6475n 0 113.1025n 0 113.2725n {high}
+ 113.7275n {high} 113.8975n 0 114.9775n 0 115.1475n {high} 118.1025n {high} 118.2725n 0 118.7275n 0
+ 118.8975n {high} 119.3525n {high} 119.5225n 0 121.8525n 0 122.0225n {high} 123.7275n {high}
+ 123.8975n 0 125.6025n 0 125.7725n {high} 126.2275n {high} 126.3975n 0 127.4775n 0 127.6475n {high}
+ 128.1025n {high} 128.2725n 0 129.3525n 0 129.5225n {high} 130.6025n {high} 130.7725n 0 131.2275n 0
+ 131.3975n {high} 132.4775n {high} 132.6475n 0 133.1025n 0 133.2725n {high} 133.7275n {high}
+ 133.8975n 0 134.3525n 0 134.5225n {high} 135.6025n {high} 135.7725n 0 136.2275n 0 136.3975n {high}
+ 138.7275n {high} 138.8975n 0 139.3525n 0 139.5225n {high} 140.6025n {high} 140.7725n 0 142.4775n 0
+ 142.6475n {high} 143.7275n {high} 143.8975n 0)

* pin of slice b behind a channel-like 50 ohm source: pad, odt on, idle driver
rsrc src inp 50
xpad inp vdd vddq 0 pad
xodt inp tie1 0 odt
xpre tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 gu gu0 gu1 gu2 gu3 gu4 gu5 gu6 gd gd0 gd1 gd2 gd3 gd4 gd5 gd6 vdd 0 predrv
xdrv inp gu gu0 gu1 gu2 gu3 gu4 gu5 gu6 gd gd0 gd1 gd2 gd3 gd4 gd5 gd6 vddq 0 drv

* vref ladder at code 8
xvref vref tie0 tie0 tie0 tie1 tie0 vddq vdd 0 vref
cw_vref vref 0 10f
ven en 0 {vdd}

xrx inp vref en clk_r clk_f q_r q_f vdd 0 rxfe
cqr q_r 0 5f
cqf q_f 0 5f

.control
op
let source_over_pad = v(src) / v(inp)
alterparam scale = $&source_over_pad
reset
* 20 ps steps read the ripple within 1 % of 10 ps steps at half the cost
tran 20p $&stop
meas tran vref_max max v(vref) from=$&settle to=$&stop
meas tran vref_min min v(vref) from=$&settle to=$&stop
meas tran vref_mean avg v(vref) from=$&settle to=$&stop
meas tran pad_high max v(inp) from=$&settle to=$&stop
meas tran pad_low min v(inp) from=$&settle to=$&stop
let pad20 = pad_low + 0.2 * (pad_high - pad_low)
let pad80 = pad_low + 0.8 * (pad_high - pad_low)
meas tran edge_rise trig v(inp) val=$&pad20 rise=40 targ v(inp) val=$&pad80 rise=40
meas tran edge_fall trig v(inp) val=$&pad80 fall=40 targ v(inp) val=$&pad20 fall=40
let vref_ripple_mv = (vref_max - vref_min) * 1000
let vref_ripple_mean_mv = vref_mean * 1000
let vref_ripple_swing_mv = (pad_high - pad_low) * 1000
let vref_ripple_edge_ps = (edge_rise + edge_fall) * 500e9
echo "vref_ripple_mv = $&vref_ripple_mv"
echo "vref_ripple_mean_mv = $&vref_ripple_mean_mv"
echo "vref_ripple_swing_mv = $&vref_ripple_swing_mv"
echo "vref_ripple_edge_ps = $&vref_ripple_edge_ps"
.endc
.end
