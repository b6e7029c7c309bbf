.subckt cueban_body_bias VDD VSS BIAS_EN IBB VWELL

* REPLICA JUNCTION
* The n+ emitter, its p-well and a deep n-well of its own form a vertical npn. Collector and
* base are tied so that no current reaches it from VDD and the whole of IBB sets the junction.
XQ1 IBB IBB VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00    ; 0.75 V at 0 C, 0.63 V at 70 C with the divider at tt
XQ2 IBB IBB VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00    ; second unit halves the density, keeps the IBB leg in saturation at 1.0 V

* DIVIDER
XRT IBB VWELL VSS sky130_fd_pr__res_high_po_0p35 l=358    ; 357 kohm
XRB VWELL VSS VSS sky130_fd_pr__res_high_po_0p35 l=438    ; 436 kohm, ratio 0.55 and Thevenin 196 kohm, VWELL 0.41 V at ff_cold

* CLAMP
XMP BIAS_B BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; minimum inverter
XMN BIAS_B BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMC VWELL BIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    ; holds VWELL under 6 mV at ss and 1.0 V while IBB flows through XRT

* WIRE LOADS
CWI IBB VSS 5f
CWW VWELL VSS 5f
.ends cueban_body_bias
