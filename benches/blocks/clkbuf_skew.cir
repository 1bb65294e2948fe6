clkbuf skew and delay, strobe then calibration
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* delayed strobe for 10 ns, then calibration on the word clock
vdqs dqs_src 0 pulse(0 {vdd} 1.25n 40p 40p 585p 1.25n 7)
rdqs dqs_src dqs_d 100
vwclk wclk_src 0 pulse(0 {vdd} 11.25n 40p 40p 2.46n 5n)
rwclk wclk_src wclk 100
vcal cal_src 0 pwl(0 0 10.5n 0 10.55n {vdd})
rcal cal_src cal 100

xbuf dqs_d wclk cal clk_r clk_f vdd 0 clkbuf
* slicer tail and precharge, deserialiser and divider clocks
cr clk_r 0 30f
cf clk_f 0 30f

.tran 5p 22n

.meas tran r_rise when v(clk_r)={vdd/2} rise=4
.meas tran f_fall when v(clk_f)={vdd/2} fall=4
.meas tran r_fall when v(clk_r)={vdd/2} fall=4
.meas tran f_rise when v(clk_f)={vdd/2} rise=4
.meas tran skew_rise param='(f_fall-r_rise)*1e12'
.meas tran skew_fall param='(f_rise-r_fall)*1e12'
.meas tran clkbuf_skew_ps param='max(abs(skew_rise),abs(skew_fall))'
.meas tran tpr trig v(dqs_d) val={vdd/2} rise=4 targ v(clk_r) val={vdd/2} rise=4
.meas tran tpf trig v(dqs_d) val={vdd/2} fall=4 targ v(clk_r) val={vdd/2} fall=4
.meas tran clkbuf_delay_ps param='(tpr+tpf)/2*1e12'
.meas tran clkbuf_dcd_ps param='(tpf-tpr)*1e12'

.meas tran c_rise when v(clk_r)={vdd/2} rise=1 td=11n
.meas tran c_fall when v(clk_f)={vdd/2} fall=1 td=11n
.meas tran c_tpr trig v(wclk) val={vdd/2} rise=1 td=11n targ v(clk_r) val={vdd/2} rise=1 td=11n
.meas tran clkbuf_cal_delay_ps param='c_tpr*1e12'
.meas tran clkbuf_cal_skew_ps param='abs(c_fall-c_rise)*1e12'
.end
