predrv edges and overlap into the driver
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vq vddq 0 {vddq}

* serialiser output stands in as a pulse through 300 ohm
vdin src 0 pulse(0 {vdd} 400p 40p 40p 585p 1250p)
rdin src din 300
ren vdd en 1k
* every code bit set, the heaviest gate load
rcode vdd hi 1k

xpre din en hi hi hi hi hi hi hi hi hi hi hi hi hi hi gu gu0 gu1 gu2 gu3 gu4 gu5 gu6 gd gd0 gd1 gd2 gd3 gd4 gd5 gd6 vdd 0 predrv
xdrv pad gu gu0 gu1 gu2 gu3 gu4 gu5 gu6 gd gd0 gd1 gd2 gd3 gd4 gd5 gd6 vddq 0 drv
xpad pad vdd vddq 0 pad
xodt pad en 0 odt

.tran 5p 4.5n
.control
run
let lo = 0.2*vdd
let hi = 0.8*vdd
meas tran gu6_rise trig v(gu6) val=$&lo rise=2 targ v(gu6) val=$&hi rise=2
meas tran gu6_fall trig v(gu6) val=$&hi fall=2 targ v(gu6) val=$&lo fall=2
meas tran gd6_rise trig v(gd6) val=$&lo rise=2 targ v(gd6) val=$&hi rise=2
meas tran gd6_fall trig v(gd6) val=$&hi fall=2 targ v(gd6) val=$&lo fall=2
meas tran gu_rise trig v(gu) val=$&lo rise=2 targ v(gu) val=$&hi rise=2
meas tran gd_rise trig v(gd) val=$&lo rise=2 targ v(gd) val=$&hi rise=2
meas tran gu0_rise trig v(gu0) val=$&lo rise=2 targ v(gu0) val=$&hi rise=2
meas tran gd0_rise trig v(gd0) val=$&lo rise=2 targ v(gd0) val=$&hi rise=2
* a gate counts as on above 0.45 V, where its leg passes about 0.5 % of its full current
* overlap runs from the first gate of one side turning on to the last gate of the other turning off, negative for a gap
meas tran t_gu_on when v(gu)=0.45 rise=2
meas tran t_gu6_on when v(gu6)=0.45 rise=2
meas tran t_gu0_on when v(gu0)=0.45 rise=2
meas tran t_gd_off when v(gd)=0.45 fall=2
meas tran t_gd6_off when v(gd6)=0.45 fall=2
meas tran t_gd0_off when v(gd0)=0.45 fall=2
meas tran t_gd_on when v(gd)=0.45 rise=2
meas tran t_gd6_on when v(gd6)=0.45 rise=2
meas tran t_gd0_on when v(gd0)=0.45 rise=2
meas tran t_gu_off when v(gu)=0.45 fall=2
meas tran t_gu6_off when v(gu6)=0.45 fall=2
meas tran t_gu0_off when v(gu0)=0.45 fall=2
let overlap_up = max(max(t_gd_off, t_gd6_off), t_gd0_off) - min(min(t_gu_on, t_gu6_on), t_gu0_on)
let overlap_down = max(max(t_gu_off, t_gu6_off), t_gu0_off) - min(min(t_gd_on, t_gd6_on), t_gd0_on)
meas tran t_din when v(din)=0.6 rise=2
meas tran t_pad when v(pad)=0.1 rise=2
let delay = t_pad - t_din
print overlap_up overlap_down delay
.endc
.end
