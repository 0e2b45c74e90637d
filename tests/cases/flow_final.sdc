###############################################################################
# Created by write_sdc
###############################################################################
current_design posvid_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_transition 0.5000 [get_clocks {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {pd}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {pd}]
set_load -pin_load 0.0500 [get_ports {ready}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
