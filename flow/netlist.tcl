set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
yosys read_liberty -lib $liberty
yosys read_verilog $::env(NETLIST)
yosys hierarchy -check -top cueban_sequencer

# CHECKS
# The first synchroniser stage must still take PD on its D input, which the RTL states only redundantly. The cone
# of that D net stops at every flop's Q, so PD's way in through the resets does not count.
yosys select -assert-any w:armed {%ci1:+[Q]} {%ci1:+[D]} w:* %i w:armed %d {%ci*:-[Q]} w:PD %i

# The step count keeps its four flops, so the state encoding is still the RTL's.
yosys select -assert-count 4 w:step* {%ci1:+[Q]} c:* %i

# OUTPUT
yosys hierarchy -top cueban_sequencer -purge_lib
yosys write_json $::env(NETLIST_JSON)
