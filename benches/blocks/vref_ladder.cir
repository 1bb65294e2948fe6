* vref ladder taps, step and settling
.include header.spice
.include cells.spice

.param tstep=100n
.param tstep2=600n

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* code 8, then 16 at tstep, then 17 at tstep2
vc0 c0s 0 pwl(0 0 {tstep2} 0 {tstep2+100p} {vdd})
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} 0)
vc4 c4s 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k

xvref vref c0 c1 c2 c3 c4 vddq vdd 0 vref
* preamp gate and wire
cload vref 0 50f

.control
tran 0.5n 900n
meas tran v8 find v(vref) at=95n
meas tran v16 find v(vref) at=595n
meas tran v17 find v(vref) at=895n
let deviation = abs(v(vref) - v16)
meas tran tlast when deviation=1m cross=last from=100n to=595n
let vref_code8_mv = v8 * 1000
let vref_code16_mv = v16 * 1000
let vref_step_mv = (v17 - v16) * 1000
let vref_settle_ns = (tlast - 100.05n) * 1e9
meas tran iladder avg i(vddq) from=0 to=95n
let vref_ladder_ua = -iladder * 1e6
echo "vref_code8_mv = $&vref_code8_mv"
echo "vref_code16_mv = $&vref_code16_mv"
echo "vref_step_mv = $&vref_step_mv"
echo "vref_settle_ns = $&vref_settle_ns"
echo "vref_ladder_ua = $&vref_ladder_ua"
.endc
.end
