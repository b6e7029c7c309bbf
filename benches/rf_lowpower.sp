Cueban small-signal S-parameters from 0.1 to 20 GHz and noise from 0.8 to 2.0 GHz, low power
.include ip/cueban.sp

* The sequencer holds REF_EN and BIAS_EN at VDD once READY is high, and has no part in a
* small-signal run, so the analog macro is biased with both enables on its supply.
Xdut vdd 0 rfin rfout vdd vdd gain_sel power_sel cueban_analog_board
Vdd vdd 0 {vdd}
Vgain gain_sel 0 0
Vpower power_sel 0 {vdd}

* PORTS
* Port resistances are noiseless in ngspice, so inoise is the macro's own noise alone.
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The analog macro's supply power, without the sequencer's clock power of about 1 uW.
op
let power_mw = -v(vdd)*i(vdd)*1000
print power_mw

* 200 points from 0.1 to 20 GHz put one at 1.4 GHz and one at 10 GHz.
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p rf.s2p

* 25 points from 0.8 to 2.0 GHz put one at 1.4 GHz exactly, which the noise figure rows read.
* A swept .noise leaves its spectrum in noise1 and only the integrated noise in the current plot.
noise v(rfout) vport1 lin 25 0.8e9 2.0e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
