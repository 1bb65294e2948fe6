dqs_rx duty cycle and delay at 800 MHz
.include header.spice
.include cells.spice

.param period=1.25n rise=200p fall=150p preamble=3n

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})

* driver, far-end termination and pad of each strobe line, with the slow
* rising edge of the nmos pull-up
vt srct 0 pulse(0 {vddq} {preamble} {rise} {fall} {period/2-(rise+fall)/2} {period})
vc srcc 0 pulse({vddq} 0 {preamble} {fall} {rise} {period/2-(rise+fall)/2} {period})
rdt srct dqs_t 50
rdc srcc dqs_c 50
rtt dqs_t 0 50
rtc dqs_c 0 50
cpt dqs_t 0 200f
cpc dqs_c 0 200f

xrx dqs_t dqs_c en out vdd vss dqs_rx
* dqs_gate input
cload out 0 6f

* probe only
bdiff diff 0 v=v(dqs_t)-v(dqs_c)

.tran 5p 12n

.meas tran rise4 when v(out)={vdd/2} rise=4
.meas tran fall4 when v(out)={vdd/2} fall=4
.meas tran rise5 when v(out)={vdd/2} rise=5
.meas tran fall5 when v(out)={vdd/2} fall=5
.meas tran dqs_rx_dcd_ps param='abs((fall4-rise4)+(fall5-rise5)-period)/2*1e12'
.meas tran tpr trig v(diff) val=0 rise=4 targ v(out) val={vdd/2} rise=4
.meas tran tpf trig v(diff) val=0 fall=4 targ v(out) val={vdd/2} fall=4
.meas tran preamble_out_max max v(out) from=1.5n to={preamble}
.meas tran first_rise when v(out)={vdd/2} rise=1
.meas tran dqs_rx_idd avg i(vdd) from=5n to=10n
.meas tran dqs_rx_tpr_ps param='tpr*1e12'
.meas tran dqs_rx_tpf_ps param='tpf*1e12'
.meas tran dqs_rx_delay_ps param='(tpr+tpf)/2*1e12'
.end
