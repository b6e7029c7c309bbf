* ANALOG MACRO
* The on-chip analog blocks. LGA, G, S and D are pads for the off-chip coils.
.subckt cueban_analog VDD VSS RFIN LGA G S D RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL
Xatt VDD VSS RFIN RFA GAIN_SEL SWWELL cueban_attenuator
Xref VDD VSS REF_EN POWER_SEL IGB IBB cueban_iref
Xcore VDD VSS RFA LGA G S D RFOUT BIAS_EN IGB IBB VWELL cueban_core

* WELL JUNCTIONS
* Magic extracts no p-well to deep n-well junction, so the input device's drawn well is carried
* here with its area and edge from layout/cueban_core.py. The kit's plain pw2dn model leaks at DC
* in ngspice through its sub-nanohm series resistance, so this is its variant without one. The
* attenuator's switch well is carried the same way.
Dwell VWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=272.47 pj=71.54    ; um2 and um
Dswitch SWWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=720.41 pj=115.06    ; um2 and um
.ends cueban_analog

* WHOLE MACRO
.subckt cueban_macro VDD VSS RFIN LGA G S D RFOUT PD CLK LOW_GAIN LOW_POWER READY
Xfilter VDD VSS VDDL cueban_supply_filter
Xseq VDDL VSS CLK PD LOW_GAIN LOW_POWER REF_EN BIAS_EN GAIN_SEL POWER_SEL READY cueban_sequencer
Xanalog VDD VSS RFIN LGA G S D RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL cueban_analog
.ends cueban_macro

* PACKAGE
* Every figure is taken at the board's side of this model. RFIN, LGA, G, S, D and RFOUT are pads
* of 100 fF to the chip's ground, and the supply and ground each arrive through a 1 nH bond.
.subckt cueban_package VDD VSS VDDC VSSC RFIN LGA G S D RFOUT
Lvdd VDD VDD1 1n
Rvdd VDD1 VDDC 0.1
Lvss VSS VSS1 1n
Rvss VSS1 VSSC 0.1
Cpad_rfin RFIN VSSC 100f
Cpad_lga LGA VSSC 100f
Cpad_g G VSSC 100f
Cpad_s S VSSC 100f
Cpad_d D VSSC 100f
Cpad_rfout RFOUT VSSC 100f
.ends cueban_package

* BOARD
* Lumped coils of Q 15: Lg between the LGA and G pads, Ls from S to the board's ground and Ld from
* the board's supply to D. Lg and Ls with Cex set S11, and Ld with Cout sets S22.
.subckt cueban_mount VDD VSS VDDC VSSC RFIN LGA G S D RFOUT
Xpackage VDD VSS VDDC VSSC RFIN LGA G S D RFOUT cueban_package
Xlg LGA GR cueban_coil l=40n
Xls S VSS cueban_coil l=1.1n
Xld VDD D cueban_coil l=21.5n

* GATE RESISTANCE
* Extraction gives capacitance only and the nfet model has no gate resistance, so M1's poly gate
* is carried here, between the gate coil and the G pad. The drawn gate's 8.8 ohm sits behind M1's
* own gate capacitance alone, so it is scaled by the square of that capacitance's share of G's
* total (doc/notes/gate_resistance.rst).
Rgate GR G 1.15    ; 8.8 ohm times (137 fF / 379 fF) squared at tt, the G pad counted
.ends cueban_mount

* The analog macro in its package, with the sequencer's outputs as pins, for small-signal runs.
.subckt cueban_analog_board VDD VSS RFIN RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL
Xchip VDDC VSSC RFIN LGA G S D RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL cueban_analog
Xmount VDD VSS VDDC VSSC RFIN LGA G S D RFOUT cueban_mount
.ends cueban_analog_board

* The whole macro in its package.
.subckt cueban VDD VSS RFIN RFOUT PD CLK LOW_GAIN LOW_POWER READY
Xchip VDDC VSSC RFIN LGA G S D RFOUT PD CLK LOW_GAIN LOW_POWER READY cueban_macro
Xmount VDD VSS VDDC VSSC RFIN LGA G S D RFOUT cueban_mount
.ends cueban
