create_clock -name clk -period 80.0000 [get_ports {clk}]
set_timing_derate -late 1.0800
set_timing_derate -early -net_delay 0.9700
set_timing_derate -early -cell_delay 0.9400
