* rxfe data test, prbs7 at 1.6 Gb/s, rise slicer on even bits, fall slicer on odd bits
.include header.spice
.include cells.spice

.param vcentre={vddq/4}
.param swing=100m

vdd vdd 0 {vdd}

* bit k spans 2 ns + k * 625 ps, clk_r rises in the middle of every even bit
vclkr clk_rs 0 pulse(0 {vdd} 2.2875n 50p 50p 575p 1.25n)
vclkf clk_fs 0 pulse({vdd} 0 2.2875n 50p 50p 575p 1.25n)
rclkr clk_rs clk_r 50
rclkf clk_fs clk_f 50

* pad, 100 ps edges behind the channel and termination
vpad pad 0 pwl(0 {vcentre-swing} 5.7000n {vcentre-swing} 5.8000n {vcentre+swing} 
+ 6.3250n {vcentre+swing} 6.4250n {vcentre-swing} 9.4500n {vcentre-swing} 9.5500n {vcentre+swing} 
+ 10.7000n {vcentre+swing} 10.8000n {vcentre-swing} 
+ 13.2000n {vcentre-swing} 13.3000n {vcentre+swing} 
+ 13.8250n {vcentre+swing} 13.9250n {vcentre-swing} 
+ 14.4500n {vcentre-swing} 14.5500n {vcentre+swing} 
+ 15.0750n {vcentre+swing} 15.1750n {vcentre-swing} 
+ 16.9500n {vcentre-swing} 17.0500n {vcentre+swing} 
+ 19.4500n {vcentre+swing} 19.5500n {vcentre-swing} 
+ 20.7000n {vcentre-swing} 20.8000n {vcentre+swing} 
+ 21.3250n {vcentre+swing} 21.4250n {vcentre-swing} 
+ 23.2000n {vcentre-swing} 23.3000n {vcentre+swing} 
+ 23.8250n {vcentre+swing} 23.9250n {vcentre-swing} 
+ 24.4500n {vcentre-swing} 24.5500n {vcentre+swing} 
+ 25.7000n {vcentre+swing} 25.8000n {vcentre-swing} 
+ 26.9500n {vcentre-swing} 27.0500n {vcentre+swing} 
+ 28.8250n {vcentre+swing} 28.9250n {vcentre-swing} 
+ 29.4500n {vcentre-swing} 29.5500n {vcentre+swing} 
+ 30.0750n {vcentre+swing} 30.1750n {vcentre-swing} 
+ 30.7000n {vcentre-swing} 30.8000n {vcentre+swing} 
+ 31.3250n {vcentre+swing} 31.4250n {vcentre-swing} 
+ 32.5750n {vcentre-swing} 32.6750n {vcentre+swing} 
+ 35.7000n {vcentre+swing} 35.8000n {vcentre-swing} 
+ 36.3250n {vcentre-swing} 36.4250n {vcentre+swing} 
+ 36.9500n {vcentre+swing} 37.0500n {vcentre-swing} 
+ 39.4500n {vcentre-swing} 39.5500n {vcentre+swing} 
+ 41.3250n {vcentre+swing} 41.4250n {vcentre-swing} 
+ 43.2000n {vcentre-swing} 43.3000n {vcentre+swing} 
+ 43.8250n {vcentre+swing} 43.9250n {vcentre-swing} 
+ 45.0750n {vcentre-swing} 45.1750n {vcentre+swing} 
+ 45.7000n {vcentre+swing} 45.8000n {vcentre-swing})
rpad pad inp 25
cpad inp 0 200f
vvref vrefs 0 {vcentre}
rvref vrefs vref 5k
cvref vref 0 1p

* preamp wakes at 1 ns
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

xrx inp vref en clk_r clk_f q_r q_f vdd 0 rxfe
cqr q_r 0 5f
cqf q_f 0 5f

.control
tran 5p 49n
linearize
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0
let half = v(vdd)[0] / 2
let rx_bits = 0
let rx_errors = 0
* q of bit k is read 1 ns after its clock edge, 250 ps before that slicer fires again
let k = 2
while k < 72
  let index = floor((2n + (k + 0.5) * 625p + 1n) / 5p + 0.5)
  let q = v(q_r)[index]
  if k - 2 * floor(k / 2) > 0.5
    let q = v(q_f)[index]
  end
  let decided = 0
  if q > half
    let decided = 1
  end
  if decided <> bits[k]
    let rx_errors = rx_errors + 1
  end
  let rx_bits = rx_bits + 1
  let k = k + 1
end
* clock to q at 100 mV, rising and falling, bits 6, 8, 13 and 15
meas tran q_r_rise trig v(clk_r) val=$&half rise=1 td=5.9n targ v(q_r) val=$&half rise=1 td=5.9n
meas tran q_r_fall trig v(clk_r) val=$&half rise=1 td=7.2n targ v(q_r) val=$&half fall=1 td=7.2n
meas tran q_f_rise trig v(clk_f) val=$&half rise=1 td=10.3n targ v(q_f) val=$&half rise=1 td=10.3n
meas tran q_f_fall trig v(clk_f) val=$&half rise=1 td=11.5n targ v(q_f) val=$&half fall=1 td=11.5n
let delays = vector(4)
let delays[0] = q_r_rise
let delays[1] = q_r_fall
let delays[2] = q_f_rise
let delays[3] = q_f_fall
let rx_clk_q_min_ps = minimum(delays) * 1e12
let rx_clk_q_max_ps = maximum(delays) * 1e12
echo "rx_clk_q_min_ps = $&rx_clk_q_min_ps"
echo "rx_clk_q_max_ps = $&rx_clk_q_max_ps"
echo "rx_bits = $&rx_bits"
echo "rx_errors = $&rx_errors"
.endc
.end
