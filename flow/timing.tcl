foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(FLOW_NETLIST)
link_design -no_black_boxes cueban_sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set_cmd_units -time ns
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
