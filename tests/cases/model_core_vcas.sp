* The cascode and its replica with their gates on vcas, held to S by a MIM, as Magic names an extracted core
.subckt cueban_core VDD VSS RFIN LGA G S D RFOUT BIAS_EN IGB IBB VWELL
X0 x G S VWELL sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X1 S G x VWELL sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X2 D vcas x VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X3 x vcas D VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X4 IGB vcas xr VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X5 xr IGB VSS VWELL sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X6 G S sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X7 vcas S sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X8 LGA RFIN sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
X9 RFOUT D sky130_fd_pr__cap_mim_m3_1 l=14.5 w=14.5
X10 VDD vcas VSS sky130_fd_pr__res_high_po_0p35 l=1.6
X11 D VDD VSS sky130_fd_pr__res_high_po_0p35 l=1.5
X12 VDD dec VSS sky130_fd_pr__res_generic_po w=1 l=2
X13 dec VSS sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
Cw0 G vcas 2e-15
Cw1 D vcas 3e-15
Cw2 x vcas 4e-15
.ends
