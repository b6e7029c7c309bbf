.subckt cueban_gate_bias VDD VSS BIAS_EN IGB VWELL VG

* REPLICA
* The replica cascode holds the replica's drain at VDD less M2's gate-source voltage, as M1's is.
* It stays saturated because M1's gate sits above its drain at every corner.
XM2R IGB VDD XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; one finger of M2
XM1R XR IGB VSS VWELL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; one finger of M1, N = 32

* GATE RESISTOR
XRBIG IGB VG VSS sky130_fd_pr__res_high_po_0p35 l=64    ; 60 kohm, gate settles in under 0.3 us with Cdc and Ct

* CLAMP
XMP BIAS_B BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; minimum inverter
XMN BIAS_B BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMC IGB BIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58    ; sinks the whole of IGB with VG under 40 mV at ss and 1.0 V

* WIRE LOADS
CWI IGB VSS 5f
CWX XR VSS 2f
.ends cueban_gate_bias
