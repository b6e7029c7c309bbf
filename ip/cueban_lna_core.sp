.subckt cueban_lna_core VDD VSS RFIN LGA G S D RFOUT VWELL

* INPUT DEVICE
* 32 fingers of 3 um so the gate-bias replica can be one finger of the same device (N = 32).
* Drains shared in 16 strips and sources in 17, each 0.29 um long.
XM1 X G S VWELL sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=9.28 ps=15.86    ; gm/ID near 14 at 650 uA, fT near 20 GHz with VWELL 0.4 V

* CASCODE
XM2 D VDD X VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=9.28 ps=15.86    ; as wide as M1, keeps M1's drain at 0.18 V or more (ss, 1.0 V, 0 C)

* MIM CAPACITORS
XCEX G S sky130_fd_pr__cap_mim_m3_1 w=10 l=10     ; 0.2 pF, with Cgs and wiring Ct is about 0.26 pF for an input Q near 4
XCDC LGA RFIN sky130_fd_pr__cap_mim_m3_1 w=39 l=39    ; 3.0 pF, about twelve times Ct
XCOUT RFOUT D sky130_fd_pr__cap_mim_m3_1 w=17 l=17    ; 0.58 pF series arm of the L-match with Ld of 20 nH
XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45    ; 4 pF, holds M2's gate and Ld's top at RF ground

* WIRE LOADS
CWG G VSS 10f
CWS S VSS 10f
CWX X VSS 5f
CWD D VSS 20f
CWW VWELL VSS 5f
.ends cueban_lna_core
