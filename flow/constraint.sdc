current_design egrix_trim_search

# CLOCKS
set period 25.0
create_clock -name clk -period $period [get_ports clk]

# HIT clocks the capture flop, so it is a clock of its own. Its period only sets the
# pulse-width checks on that flop, because its data input is tied high.
create_clock -name hit -period $period [get_ports hit]
set_input_transition 0.95 [get_ports hit]

# The capture flag and the HIT level reach the clk domain through two-flop synchronisers,
# and the clear of the capture flop is asynchronous, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# PORTS
set port_delay [expr {0.2 * $period}]
set_input_delay $port_delay -clock clk [get_ports {rst_n start}]
set_output_delay $port_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
