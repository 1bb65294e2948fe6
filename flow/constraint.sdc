current_design souva_top

set clk_period 5.0
set io_fraction 0.2

# rclk is the strobe divided by four, as fast as wclk at full speed
create_clock -name wclk -period $clk_period [get_ports wclk]
create_clock -name rclk -period $clk_period [get_ports rclk]

# the host's ports, cmp and the bench resistor's switches keep a fifth of the period outside
set_input_delay [expr {$clk_period * $io_fraction}] -clock wclk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock wclk [all_outputs]

# ser8's input register and the DQS gate take txd, tx_en, dqs_en and gate_en half a word after
# the wclk edge that launches them. At the slice's pins each may change from -2.09 to 2.33 ns
# after that edge at the three corners (benches/interface.py --scan), and the window below
# keeps about 0.3 ns inside. The slice's other controls are held to the same window, though no
# clock of the slice samples them.
set window_early -1.8
set window_late 2.0
set slice_outputs [get_ports {txd[*] tx_en dqs_en gate_en pu_code[*] pd_code[*] odt_en vref_code[*] rx_en
  gate_delay[*] dly_units[*] band cal}]
set_output_delay -max [expr {$clk_period - $window_late}] -clock wclk $slice_outputs
set_output_delay -min [expr {-$window_early}] -clock wclk $slice_outputs

# rxd changes 0.76 to 1.54 ns after rclk rises at full speed (lane bench, three corners)
set_input_delay -max 1.6 -clock rclk [get_ports {rxd[*]}]
set_input_delay -min 0.7 -clock rclk [get_ports {rxd[*]}]

# rst is asserted asynchronously and released by the logic's own synchroniser
set_false_path -from [get_ports rst]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The FIFO's Gray pointers and bytes cross from rclk to wclk, and restart clears the rclk side.
# Each way is bounded to one period without the clock trees, and needs no hold check, because
# the two clocks have no fixed phase. Clock groups would drop the bound.
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks rclk] -to [get_clocks wclk]
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks wclk] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk]
