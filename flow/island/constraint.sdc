current_design egrix_island_search

# CLOCKS
set period 25.0
create_clock -name clk -period $period [get_ports clk]

# The four HIT inputs reach the capture flop through an AND-OR selected by INJ_EN, so they
# share one clock. Its period only sets the pulse-width checks on that flop, because its data
# input is tied high.
set hit_ports [get_ports {hit[0] hit[1] hit[2] hit[3]}]
create_clock -name hit -period $period $hit_ports
set_input_transition 0.95 $hit_ports

# The capture flag and the HIT level reach the clk domain through two-flop synchronisers,
# the clear of the capture flop is asynchronous, and INJ_EN moves only between pixels while
# that flop is held clear, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# PORTS
set port_delay [expr {0.2 * $period}]
set_input_delay $port_delay -clock clk [get_ports {rst_n start}]
set_output_delay $port_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
