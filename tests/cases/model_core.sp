* Two input fingers, two cascode fingers and a dummy, as Magic names an extracted core
.subckt cueban_core VDD VSS RFIN LGA G S D RFOUT BIAS_EN IGB IBB VWELL
X0 x G S VWELL sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X1 S G x VWELL sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X2 D VDD x VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X3 x VDD D VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X4 S S S VWELL sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X5 xr IGB VSS VWELL sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X6 G S sky130_fd_pr__cap_mim_m3_1 l=9.5 w=9.5
X7 LGA RFIN sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
X8 RFIN LGA sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
X9 net_2 G VSS sky130_fd_pr__res_high_po_0p35 l=31.5
X10 IGB net_2 VSS sky130_fd_pr__res_high_po_0p35 l=31.4
Cw0 G S 1e-14
Cw1 S G 5e-15
Cw2 D RFOUT 2.5e-14
.ends

.subckt cueban_coil A B l=10n q=15 f0=1.4e9
L1 A mid {l}
R1 mid B {6.2831853*f0*l/q}
.ends cueban_coil
