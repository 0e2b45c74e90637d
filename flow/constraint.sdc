# Timing constraints of posvid_logic at 10 MS/s

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CODE and PD come from registers of the chip's digital core on the same clock.
# PD's -min 0 gives its release a removal check at every register, so a release at or after a
# clock edge at the pins reaches the synchroniser after that edge and is never counted on it,
# which would raise READY one edge early.
set core_inputs [get_ports {code[*] pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $core_inputs
set_input_delay -clock clk -max 20.0 $core_inputs
set_input_delay -clock clk -min 0.0 $core_inputs

# The cells drive the switch drivers through a buf_1 and some route. They must switch within
# 5 ns of the edge at the pins, the logic's share of the 80 ns settling budget.
set_load 0.02 [get_ports {cells[*]}]
set_output_delay -clock clk -max 95.0 [get_ports {cells[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {cells[*]}]

# READY goes back to the core, which takes it on the next edge
set_load 0.05 [get_ports ready]
set_output_delay -clock clk -max 50.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
