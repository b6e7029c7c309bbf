.subckt cueban_core VDD VSS RFIN LGA G S D RFOUT BIAS_EN IGB IBB VWELL

* INPUT DEVICE
* 32 fingers of 3 um in the isolated p-well on VWELL. The gate-bias replica's four fingers sit at
* the centroid of the same array, so M1 carries eight times IGB.
XM1 X G S VWELL sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=9.28 ps=15.86    ; gm/ID near 14 at 600 uA, fT near 20 GHz with VWELL 0.4 V

* CASCODE
XM2 D VCAS X VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=14.79 pd=9.28 ps=15.86    ; as wide as M1, keeps M1's drain at 0.18 V or more (ss, 1.0 V, 0 C)

* CASCODE GATE
* M2's gate is held at RF to M1's source, not to the chip's ground. In the package the chip's ground
* rides on its bond, and with M2's gate decoupled to it the amplifier was potentially unstable from
* 2 to 8 GHz (doc/notes/package.rst). The gate is fed from VDD through a resistor, so no DC flows.
XRCAS VDD VCAS VSS sky130_fd_pr__res_high_po_0p35 l=1.5    ; 2.5 kohm at tt, also damps the gate loop
XCCAS VCAS S sky130_fd_pr__cap_mim_m3_1 w=17 l=17      ; 0.6 pF, about four times M2's gate capacitance

* OUTPUT RESISTOR
* It lowers the drain node's resistance, so the L-match's Q falls and S22 holds against the MIM's
* corner spread of 12% and the pad at D. It also damps the cascode above the band.
XRSH D VDD VSS sky130_fd_pr__res_high_po_0p35 l=1.5    ; 2.5 kohm at tt, S22 under -9 dB at every corner

* GATE-BIAS REPLICA
* Four fingers rather than one halve the replica's offset. A one-finger replica set a standard
* deviation of 12% on M1's current over 100 seeds at tt, four fingers 6%.
XM1R1 XR IGB VSS VWELL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; one finger of M1 each, N = 8
XM1R2 XR IGB VSS VWELL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1R3 XR IGB VSS VWELL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1R4 XR IGB VSS VWELL sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The replica cascode holds the replica's drain at VDD less M2's gate-source voltage, as M1's is.
* It stays saturated because M1's gate sits above its drain at every corner.
XM2R1 IGB VCAS XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; one finger of M2 each
XM2R2 IGB VCAS XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2R3 IGB VCAS XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2R4 IGB VCAS XR VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* GATE RESISTOR
XRBIG1 IGB RG1 VSS sky130_fd_pr__res_high_po_0p35 l=31.5    ; two 32.3 kohm segments, 64.6 kohm in all
XRBIG2 RG1 G VSS sky130_fd_pr__res_high_po_0p35 l=31.5      ; gate settles in under 0.3 us with Cdc and Ct

* GATE CLAMP
XMPG BIAS_B BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; minimum inverter
XMNG BIAS_B BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCG IGB BIAS_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58    ; sinks the whole of IGB with VG under 0.2 V, so M1 stays below 10 nA

* BODY-BIAS REPLICA JUNCTION
* The n+ emitter, its p-well and a deep n-well of its own form a vertical npn. Collector and
* base are tied so that no current reaches it from VDD and the whole of IBB sets the junction.
XQ1 IBB IBB VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00    ; 0.75 V at 0 C, 0.63 V at 70 C with the divider at tt
XQ2 IBB IBB VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00    ; second unit halves the density, keeps the IBB leg in saturation at 1.0 V

* WELL DIVIDER
* Twenty equal units of 39.7 kohm, nine on top and eleven below: ratio 0.55, Thevenin 196 kohm.
XRT1 IBB RT1 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT8 RT7 RT8 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRT9 RT8 VWELL VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB1 VWELL RB1 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po_0p35 l=38.9
XRB11 RB10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=38.9

* WELL CLAMP
XMPW BIAS_W BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; minimum inverter
XMNW BIAS_W BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCW VWELL BIAS_W VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    ; holds VWELL under 6 mV at ss and 1.0 V while IBB flows through the divider

* MIM CAPACITORS
* Units stay under 30 um a side, so Cdc is four units.
XCEX G S sky130_fd_pr__cap_mim_m3_1 w=7 l=7    ; 0.10 pF, since the G pad adds 100 fF and the drawn gate wiring about 32 fF
XCDC1 LGA RFIN sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5    ; 3.0 pF in all, about twelve times Ct
XCDC2 LGA RFIN sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
XCDC3 LGA RFIN sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
XCDC4 LGA RFIN sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
XCOUT RFOUT D sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5    ; 0.43 pF series arm of the L-match with Ld of 21.5 nH and the pad at D

* DECOUPLING
* The supply and ground bonds with a plain capacitor between them form a loop resonant near 1.8 GHz.
* The series resistor damps it to a Q under 1.
XRDEC VDD DEC sky130_fd_pr__res_generic_po w=16 l=9.94    ; 30 ohm, about the loop's 22 ohm characteristic impedance
XCDEC1 DEC VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5    ; 2 pF in all
XCDEC2 DEC VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends cueban_core
