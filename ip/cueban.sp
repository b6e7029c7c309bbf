* ANALOG MACRO
* Coils are lumped models outside the drawn core. Lg and Ls were tuned with Cex for S11 near
* -25 dB at tt, Ld with Cout for S21 near 18 dB with K above 3 from 0.1 to 10 GHz.
.subckt cueban_analog VDD VSS RFIN RFOUT REF_EN BIAS_EN
Xref VDD VSS REF_EN IGB IBB cueban_iref
Xcore VDD VSS RFIN LGA G S D RFOUT BIAS_EN IGB IBB VWELL cueban_core
Xlg LGA G cueban_coil l=40n
Xls S VSS cueban_coil l=1.1n
Xld VDD D cueban_coil l=20n
.ends cueban_analog

* WHOLE MACRO
.subckt cueban VDD VSS RFIN RFOUT PD CLK READY
Xseq VDD VSS CLK PD REF_EN BIAS_EN READY cueban_sequencer
Xanalog VDD VSS RFIN RFOUT REF_EN BIAS_EN cueban_analog
.ends cueban
