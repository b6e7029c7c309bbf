current_design cueban_sequencer

# CLOCK
create_clock -name clk -period 250 [get_ports CLK]
set_input_transition 1.0 [get_ports {CLK PD LOW_GAIN LOW_POWER}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD
# PD is asynchronous to CLK. It resets every flop and is the first synchroniser stage's data, and the design takes
# its fall at any phase, so its paths get a bound on their delay and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# MODE PINS
# LOW_GAIN and LOW_POWER are asynchronous and reach only the first stages of their synchronisers. The logic bench
# lets a change within 5 ns of a rising edge count at that edge or the next, so their bound is 5 ns and not PD's 10.
set_max_delay 5 -ignore_clock_latency -from [get_ports {LOW_GAIN LOW_POWER}]
set_false_path -hold -from [get_ports {LOW_GAIN LOW_POWER}]

# OUTPUTS
# The outputs drive analog blocks that have no clock, so they get a bound from the clock pin.
# The loads come from make loads. The flow reads a copy of this file from its results folder, so the path is the
# project's.
source flow/loads.sdc
set_max_delay 10 -to [get_ports {REF_EN BIAS_EN GAIN_SEL POWER_SEL READY}]
