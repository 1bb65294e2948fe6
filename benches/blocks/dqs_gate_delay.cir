dqs_gate open time for every gate_delay
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* ck800 and the word clock shared by eight gates, the word clock 0.3 ns after ck800's rising
* edges, its edge of interest on ck800's fifth
vck ck 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rck ck ck800 25
vwclk wclk_src 0 pulse(0 {vdd} 0.3n 40p 40p 2.46n 5n)
rwclk wclk_src wclk 25

* gate_en 0.3 ns after the word-clock edge for one word clock
vgate gate_src 0 pwl(0 0 5.6n 0 5.65n {vdd} 10.6n {vdd} 10.65n 0)
rgate gate_src gate_en 25

* static-low strobe, one gate for each gate_delay
xgate0 0 gate_en ck800 wclk 0 0 0 out0 rst0 vdd 0 dqs_gate
cout0 out0 0 10f
crst0 rst0 0 8f
xgate1 0 gate_en ck800 wclk vdd 0 0 out1 rst1 vdd 0 dqs_gate
cout1 out1 0 10f
crst1 rst1 0 8f
xgate2 0 gate_en ck800 wclk 0 vdd 0 out2 rst2 vdd 0 dqs_gate
cout2 out2 0 10f
crst2 rst2 0 8f
xgate3 0 gate_en ck800 wclk vdd vdd 0 out3 rst3 vdd 0 dqs_gate
cout3 out3 0 10f
crst3 rst3 0 8f
xgate4 0 gate_en ck800 wclk 0 0 vdd out4 rst4 vdd 0 dqs_gate
cout4 out4 0 10f
crst4 rst4 0 8f
xgate5 0 gate_en ck800 wclk vdd 0 vdd out5 rst5 vdd 0 dqs_gate
cout5 out5 0 10f
crst5 rst5 0 8f
xgate6 0 gate_en ck800 wclk 0 vdd vdd out6 rst6 vdd 0 dqs_gate
cout6 out6 0 10f
crst6 rst6 0 8f
xgate7 0 gate_en ck800 wclk vdd vdd vdd out7 rst7 vdd 0 dqs_gate
cout7 out7 0 10f
crst7 rst7 0 8f

.tran 20p 32n

.meas tran wclk_edge when v(ck800)={vdd/2} rise=5
.meas tran open0 when v(xgate0.enq)={vdd/2} rise=LAST
.meas tran close0 when v(xgate0.enq)={vdd/2} fall=LAST
.meas tran hold0 when v(rst0)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd0 param='(open0-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd0 param='(hold0-close0)*1e9'
.meas tran open1 when v(xgate1.enq)={vdd/2} rise=LAST
.meas tran close1 when v(xgate1.enq)={vdd/2} fall=LAST
.meas tran hold1 when v(rst1)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd1 param='(open1-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd1 param='(hold1-close1)*1e9'
.meas tran open2 when v(xgate2.enq)={vdd/2} rise=LAST
.meas tran close2 when v(xgate2.enq)={vdd/2} fall=LAST
.meas tran hold2 when v(rst2)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd2 param='(open2-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd2 param='(hold2-close2)*1e9'
.meas tran open3 when v(xgate3.enq)={vdd/2} rise=LAST
.meas tran close3 when v(xgate3.enq)={vdd/2} fall=LAST
.meas tran hold3 when v(rst3)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd3 param='(open3-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd3 param='(hold3-close3)*1e9'
.meas tran open4 when v(xgate4.enq)={vdd/2} rise=LAST
.meas tran close4 when v(xgate4.enq)={vdd/2} fall=LAST
.meas tran hold4 when v(rst4)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd4 param='(open4-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd4 param='(hold4-close4)*1e9'
.meas tran open5 when v(xgate5.enq)={vdd/2} rise=LAST
.meas tran close5 when v(xgate5.enq)={vdd/2} fall=LAST
.meas tran hold5 when v(rst5)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd5 param='(open5-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd5 param='(hold5-close5)*1e9'
.meas tran open6 when v(xgate6.enq)={vdd/2} rise=LAST
.meas tran close6 when v(xgate6.enq)={vdd/2} fall=LAST
.meas tran hold6 when v(rst6)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd6 param='(open6-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd6 param='(hold6-close6)*1e9'
.meas tran open7 when v(xgate7.enq)={vdd/2} rise=LAST
.meas tran close7 when v(xgate7.enq)={vdd/2} fall=LAST
.meas tran hold7 when v(rst7)={vdd/2} rise=LAST
.meas tran dqs_gate_open_ns_gd7 param='(open7-wclk_edge)*1e9'
.meas tran dqs_gate_rst_hold_ns_gd7 param='(hold7-close7)*1e9'
.end
