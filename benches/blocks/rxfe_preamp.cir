* rxfe preamplifier gain, bandwidth, bias and wake
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vin pad 0 dc {vddq/4} ac 1
voffset step pad dc 0
rin step inp 25
vvref vrefs 0 {vddq/4}
rvref vrefs vref 5k
cvref vref 0 1p
ven en 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
vclkr clk_r 0 {vdd}
vclkf clk_f 0 0

xrx inp vref en clk_r clk_f q_r q_f vdd 0 rxfe
cqr q_r 0 5f
cqf q_f 0 5f

.control
op
let rx_cm_mv = (v(xrx.pre_p) + v(xrx.pre_n)) * 500
let rx_idd_ua = -i(vdd) * 1e6
echo "rx_cm_mv = $&rx_cm_mv"
echo "rx_idd_ua = $&rx_idd_ua"
ac dec 40 1e6 2e10
let gain = abs(v(xrx.pre_p) - v(xrx.pre_n))
let gain_db = db(gain)
meas ac rx_gain find gain at=1e6
let corner = db(rx_gain) - 3
meas ac rx_bw when gain_db=$&corner fall=1
let rx_bw_ghz = rx_bw / 1e9
echo "rx_gain = $&rx_gain"
echo "rx_bw_ghz = $&rx_bw_ghz"
* wake from idle with 20 mV at the pad
alter voffset dc = 20m
tran 10p 40n
let difference = v(xrx.pre_p) - v(xrx.pre_n)
meas tran settled find difference at=39n
let edge = 0.9 * settled
meas tran wake when difference=$&edge rise=1 td=20n
let rx_wake_ns = (wake - 20.05n) * 1e9
echo "rx_wake_ns = $&rx_wake_ns"
.endc
.end
