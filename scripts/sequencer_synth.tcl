set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer

# Power-gating cells carry extra supply pins, and probe cells are not logic.
set dont_use {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*} {
    lappend dont_use -dont_use $pattern
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/cueban_sequencer.sv --top cueban_sequencer
yosys hierarchy -check -top cueban_sequencer

# SYNTHESIS
# Keep the state encoding as written, so that unused states still return to reset.
yosys synth -top cueban_sequencer -flatten -nofsm
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# CONSTANTS
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# CHECKS
yosys check -assert -noinit

# The first synchroniser stage must still take PD on its D input, which the RTL states only redundantly.
yosys select -assert-any w:armed {%ci1:+sky130_fd_sc_hd__dfrtp_1[Q]} {%ci1:+[D]} %ci*:-sky130_fd_sc_hd__dfrtp_1 w:PD %i

yosys stat -liberty $liberty

# OUTPUT
yosys hierarchy -top cueban_sequencer -purge_lib
file mkdir $out
yosys write_json $out/cueban_sequencer.json
