Cueban small-signal S-parameters and noise at 1.4 GHz
.include ip/cueban.sp

* The sequencer holds REF_EN and BIAS_EN at VDD once READY is high, and has no part in a
* small-signal run, so the analog macro is biased with both enables on its supply.
Xdut vdd 0 rfin rfout vdd vdd cueban_analog
Vdd vdd 0 {vdd}

* PORTS
* Port resistances are noiseless in ngspice, so inoise is the macro's own noise alone.
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 100 0.1e9 10e9
let Rbase = 50
wrs2p rf.s2p

noise v(rfout) vport1 lin 1 1.4e9 1.4e9
wrdata noise.txt inoise_spectrum
.endc
.end
