create_clock -name clk -period 10 [get_ports CLK]
set_input_delay 2 -clock clk [get_ports D]
set_output_delay 2 -clock clk [get_ports Q]
set_false_path -from [get_ports PD]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
