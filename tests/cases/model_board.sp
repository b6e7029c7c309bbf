* The levels above the drawn blocks, with a pad of its own size on every pin
.subckt cueban_analog VDD VSS RFIN LGA G S D RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL
Xatt VDD VSS RFIN RFA GAIN_SEL SWWELL cueban_attenuator
Xref VDD VSS REF_EN POWER_SEL IGB IBB cueban_iref
Xcore VDD VSS RFA LGA G S D RFOUT BIAS_EN IGB IBB VWELL cueban_core
Dwell VWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=272.47 pj=71.54
.ends cueban_analog

.subckt cueban_package BVDD BVSS CVDD CVSS P1 P2 P3 P4 P5 P6
Lvdd BVDD VDD1 1n
Rvdd VDD1 CVDD 0.1
Lvss BVSS VSS1 1.2n
Rvss VSS2 CVSS 0.15
Rvss_trace VSS1 VSS2 0.05
C1 P1 CVSS 101f
C2 CVSS P2 102f
C3 P3 CVSS 103f
C4 P4 CVSS 104f
C5 P5 CVSS 105f
C5b P5 CVSS 10f
C6 P6 CVSS 106f
.ends cueban_package

.subckt cueban_mount VDD VSS VDDC VSSC RFIN LGA G S D RFOUT
Xpackage VDD VSS VDDC VSSC RFIN LGA G S D RFOUT cueban_package
Xlg LGA GR cueban_coil l=40n
Xls S VSS cueban_coil l=1.1n
Xld VDD D cueban_coil l=21.5n q=12
Rgate GR G 1.3
.ends cueban_mount

.subckt cueban_analog_board VDD VSS RFIN RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL
Xchip VDDC VSSC RFIN LGA G S D RFOUT REF_EN BIAS_EN GAIN_SEL POWER_SEL cueban_analog
Xmount VDD VSS VDDC VSSC RFIN LGA G S D RFOUT cueban_mount
.ends cueban_analog_board
