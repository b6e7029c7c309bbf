#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?must point at the folder that holds sky130A}"

# FLOW
rm -rf build/flow
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk NUM_CORES="${NUM_CORES:-3}" finish

# NETLIST CHECK
export NETLIST=build/flow/results/sky130hd/cueban_sequencer/base/6_final.v
export NETLIST_JSON=build/flow/cueban_sequencer.json
"${YOSYS:-yosys}" -q -l build/flow/netlist.log -c flow/netlist.tcl
