* ANALOG MACRO
* Coils are lumped models outside the drawn core. Lg and Ls were tuned with Cex for S11 near
* -25 dB at tt and Ld with Cout for S21 near 18 dB. On the extracted core K stays above 1.2 from
* 0.1 to 10 GHz, lowest at the slow corners.
.subckt cueban_analog VDD VSS RFIN RFOUT REF_EN BIAS_EN
Xref VDD VSS REF_EN IGB IBB cueban_iref
Xcore VDD VSS RFIN LGA G S D RFOUT BIAS_EN IGB IBB VWELL cueban_core
Xlg LGA G cueban_coil l=40n
Xls S VSS cueban_coil l=1.1n
Xld VDD D cueban_coil l=20n

* WELL JUNCTION
* Magic extracts no p-well to deep n-well junction, so the input device's drawn well is carried
* here with its area and edge from layout/cueban_core.py. The kit's plain pw2dn model leaks at DC
* in ngspice through its sub-nanohm series resistance, so this is its variant without one.
Dwell VWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=272.47 pj=71.54    ; um2 and um
.ends cueban_analog

* WHOLE MACRO
.subckt cueban VDD VSS RFIN RFOUT PD CLK READY
Xseq VDD VSS CLK PD REF_EN BIAS_EN READY cueban_sequencer
Xanalog VDD VSS RFIN RFOUT REF_EN BIAS_EN cueban_analog
.ends cueban
