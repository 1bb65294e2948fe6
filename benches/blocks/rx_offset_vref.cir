* vref ladder taps, and the output at code 8
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vq vddq 0 {vddq}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 0
xvref vref c0 c1 c2 c3 c4 vddq vdd 0 vref

.control
op
echo "vref_code8 = $&v(vref)"
let tap = 1
while tap < 32
  let level = v(xvref.tap$&tap)
  echo "vref_tap$&tap = $&level"
  let tap = tap + 1
end
.endc
.end
