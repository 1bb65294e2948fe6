current_design souva_top

set clk_period 5.0
set io_fraction 0.2

# rclk is the strobe divided by four, as fast as wclk at full speed
create_clock -name wclk -period $clk_period [get_ports wclk]
create_clock -name rclk -period $clk_period [get_ports rclk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock wclk [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_fraction}] -clock rclk [get_ports {rxd[*]}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock wclk [all_outputs]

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
