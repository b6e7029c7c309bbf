#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?must point at the folder that holds sky130A}"

# FLOW
# The flow's own output goes to a log, and its last lines are shown if it fails.
rm -rf build/flow
mkdir -p build/flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk NUM_CORES="${NUM_CORES:-3}" finish \
        > build/flow/flow.log 2>&1; then
    tail -n 40 build/flow/flow.log >&2
    echo "flow/run.sh: the flow failed; see build/flow/flow.log" >&2
    exit 1
fi

# NETLIST CHECK
export NETLIST=build/flow/results/sky130hd/cueban_sequencer/base/6_final.v
export NETLIST_JSON=build/flow/cueban_sequencer.json
"${YOSYS:-yosys}" -q -l build/flow/netlist.log -c flow/netlist.tcl
