Cueban two-tone intermodulation of the transistors at 1.4 GHz
.include ip/cueban.sp

* The sequencer holds REF_EN and BIAS_EN at VDD once READY is high, so both enables sit on the supply.
Vdd vdd 0 {vdd}
Xquiet vdd 0 rfin_quiet rfout_quiet vdd vdd 0 0 cueban_analog_board
Xloud vdd 0 rfin_loud rfout_loud vdd vdd 0 0 cueban_analog_board

* TONES
* 1400 and 1401 MHz. 3.557 mV and 6.325 mV peak open-circuit are -45 and -40 dBm available for
* each tone from 50 ohm, below the levels where higher orders join in (doc/notes/tone_levels.rst).
Vlow_quiet low_quiet 0 dc 0 sin(0 3.557m 1.4e9)
Vhigh_quiet source_quiet low_quiet dc 0 sin(0 3.557m 1.401e9)
Rsource_quiet source_quiet rfin_quiet 50
Rload_quiet rfout_quiet 0 50
Vlow_loud low_loud 0 dc 0 sin(0 6.325m 1.4e9)
Vhigh_loud source_loud low_loud dc 0 sin(0 6.325m 1.401e9)
Rsource_loud source_loud rfin_loud 50
Rload_loud rfout_loud 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout_quiet) v(rfout_loud)
* The first microsecond lets the bias network follow the 1 MHz beat. The second holds whole periods of
* both tones, so a plain fit at each product has no leakage.
tran 22.3p 2u 1u 22.3p
wrdata linearity.txt v(rfout_quiet) v(rfout_loud)
.endc
.end
