Cueban gain compression at 1.4 GHz in low gain and in high gain, single tones
.include ip/cueban.sp

* The sequencer holds REF_EN and BIAS_EN at VDD once READY is high, so both enables sit on the supply.
Vdd vdd 0 {vdd}
Vlow low 0 {vdd}

* COPIES
* Peak open-circuit tones from 50 ohm: 20 mV is -30 dBm available, 200 mV is -10 dBm.
Xlow30 vdd 0 rfin_low30 rfout_low30 vdd vdd low 0 cueban_analog_board
Vlow30 source_low30 0 dc 0 sin(0 20m 1.4e9)    ; -30 dBm
Rsource_low30 source_low30 rfin_low30 50
Rload_low30 rfout_low30 0 50
Xlow10 vdd 0 rfin_low10 rfout_low10 vdd vdd low 0 cueban_analog_board
Vlow10 source_low10 0 dc 0 sin(0 200m 1.4e9)    ; -10 dBm
Rsource_low10 source_low10 rfin_low10 50
Rload_low10 rfout_low10 0 50
Xhigh30 vdd 0 rfin_high30 rfout_high30 vdd vdd 0 0 cueban_analog_board
Vhigh30 source_high30 0 dc 0 sin(0 20m 1.4e9)    ; -30 dBm
Rsource_high30 source_high30 rfin_high30 50
Rload_high30 rfout_high30 0 50
Xhigh24 vdd 0 rfin_high24 rfout_high24 vdd vdd 0 0 cueban_analog_board
Vhigh24 source_high24 0 dc 0 sin(0 39.905m 1.4e9)    ; -24 dBm
Rsource_high24 source_high24 rfin_high24 50
Rload_high24 rfout_high24 0 50
Xhigh20 vdd 0 rfin_high20 rfout_high20 vdd vdd 0 0 cueban_analog_board
Vhigh20 source_high20 0 dc 0 sin(0 63.246m 1.4e9)    ; -20 dBm
Rsource_high20 source_high20 rfin_high20 50
Rload_high20 rfout_high20 0 50
Xhigh16 vdd 0 rfin_high16 rfout_high16 vdd vdd 0 0 cueban_analog_board
Vhigh16 source_high16 0 dc 0 sin(0 100.237m 1.4e9)    ; -16 dBm
Rsource_high16 source_high16 rfin_high16 50
Rload_high16 rfout_high16 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source_low30) v(rfout_low30) v(source_low10) v(rfout_low10) v(source_high30) v(rfout_high30) v(source_high24) v(rfout_high24) v(source_high20) v(rfout_high20) v(source_high16) v(rfout_high16)
* The tones start at zero time. The input and output networks settle within a few ns and the
* gate bias moves little in 30 ns, so the window from 20 ns holds 14 whole periods.
tran 17.857p 30n 0 17.857p
wrdata compression.txt v(source_low30) v(rfout_low30) v(source_low10) v(rfout_low10) v(source_high30) v(rfout_high30) v(source_high24) v(rfout_high24) v(source_high20) v(rfout_high20) v(source_high16) v(rfout_high16)
.endc
.end
