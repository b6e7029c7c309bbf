.subckt cueban_supply_filter VDD VSS VDDL
* The sequencer's clock edges would otherwise ring the 1 nH supply bonds and the LNA's own supply.
* Each edge takes its charge from Cseq, and Rseq refills it over about 10 ns.
XRSEQ VDD VDDL VSS sky130_fd_pr__res_high_po_0p35 l=4    ; 5 kohm at tt, under 5 mV at the sequencer's 0.7 uA
XCSEQ1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5    ; 1 pF, VDDL dips about 40 mV an edge, 110 mV more as POWER_SEL rises
XCSEQ2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends cueban_supply_filter
