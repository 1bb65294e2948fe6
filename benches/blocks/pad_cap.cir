pad capacitance at 0.1 V
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vpad pad 0 dc 0.1 ac 1
xpad pad vdd vddq 0 pad

.ac lin 1 100meg 100meg
.control
run
let pad_cap_ff = -imag(i(vpad)) / (2 * pi * 1e8) * 1e15
print pad_cap_ff
.endc
.end
