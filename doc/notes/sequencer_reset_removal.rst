Sequencer release at the late clock phase
=========================================

With PD falling 1 ns after a rising clock edge, the first netlist released the reset as if PD had
fallen before that edge at ss, 1.0 V and 0 C: REF_EN came at 0.27 us, BIAS_EN at 0.77 us and READY
at 3.52 us after PD fell, which is the early phase.

Cause: the recovery time of the kit's reset flop is 1.4 to 2.3 ns even at its slow 1.28 V corner,
and more at 1.0 V, so an edge 1 ns before the removal still counts.

Fix: the first synchroniser stage also takes the inverse of PD as data, so an edge that comes
before PD has fallen is never counted. This is redundant in the RTL, so the build stops with an
error if PD is missing from that flop's input cone in the flow's final netlist (``flow/netlist.tcl``). REF_EN, BIAS_EN and READY now come at
0.52, 1.02 and 3.77 us at ss_cold, and READY never before 3.50 us.
