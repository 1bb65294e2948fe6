* rxfe decision threshold and hysteresis of both slicers without mismatch
.include header.spice
.include cells.spice

.param vcentre={vddq/4}

vdd vdd 0 {vdd}

vclkr clk_rs 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
vclkf clk_fs 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
rclkr clk_rs clk_r 50
rclkf clk_fs clk_f 50

* up and down through vref at 0.25 mV a clock
vpad pad 0 pwl(0 {vcentre-3m} 4n {vcentre-3m} 34n {vcentre+3m} 38n {vcentre+3m} 68n {vcentre-3m})
rpad pad inp 25
vvref vrefs 0 {vcentre}
rvref vrefs vref 5k
cvref vref 0 1p
ven en 0 {vdd}

xrx inp vref en clk_r clk_f q_r q_f vdd 0 rxfe
cqr q_r 0 5f
cqf q_f 0 5f

.control
tran 5p 69n
let half = v(vdd)[0] / 2
let overdrive = v(inp) - v(vref)
meas tran up_r when v(q_r)=$&half rise=1 td=4n
meas tran up_f when v(q_f)=$&half rise=1 td=4n
meas tran down_r when v(q_r)=$&half fall=1 td=38n
meas tran down_f when v(q_f)=$&half fall=1 td=38n
* the decision was taken at the previous edge, about 0.4 ns before q moves
let t_up_r = up_r - 0.4n
let t_up_f = up_f - 0.4n
let t_down_r = down_r - 0.4n
let t_down_f = down_f - 0.4n
meas tran rising_r find overdrive at=$&t_up_r
meas tran rising_f find overdrive at=$&t_up_f
meas tran falling_r find overdrive at=$&t_down_r
meas tran falling_f find overdrive at=$&t_down_f
let rx_threshold_r_mv = (rising_r + falling_r) * 500
let rx_threshold_f_mv = (rising_f + falling_f) * 500
let rx_hysteresis_r_mv = (rising_r - falling_r) * 1000
let rx_hysteresis_f_mv = (rising_f - falling_f) * 1000
echo "rx_threshold_r_mv = $&rx_threshold_r_mv"
echo "rx_threshold_f_mv = $&rx_threshold_f_mv"
echo "rx_hysteresis_r_mv = $&rx_hysteresis_r_mv"
echo "rx_hysteresis_f_mv = $&rx_hysteresis_f_mv"
.endc
.end
