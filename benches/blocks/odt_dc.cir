odt resistance at a 0.1 V pad
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
ren vdd en 1k
vpad pad 0 0.1
xodt pad en 0 odt

.op
.control
run
let odt_ohm = v(pad) / (-i(vpad))
let odt_switch_pct = 100 * v(xodt.tail) / v(pad)
print odt_ohm odt_switch_pct
.endc
.end
