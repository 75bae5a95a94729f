###############################################################################
# Created by write_sdc
###############################################################################
current_design selftest
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {high_bound[0]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {en}]\
           [get_ports {rst_n}]\
           [get_ports {trip}]] 10.0000
set_false_path -hold\
    -from [list [get_ports {en}]\
           [get_ports {rst_n}]\
           [get_ports {trip}]]
set_timing_derate -early 0.9500
