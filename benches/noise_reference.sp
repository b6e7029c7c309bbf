Matched 3 dB pad through the rf bench's noise path, at the corner's temperature
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Rseries1 in mid 8.5499    ; 50 (k - 1)/(k + 1), k = 10^(3/20)
Rshunt mid 0 141.93       ; 100 k/(k^2 - 1)
Rseries2 mid out 8.5499
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 100 0.1e9 10e9
let Rbase = 50
wrs2p pad.s2p
noise v(out) vport1 lin 1 1.4e9 1.4e9
wrdata noise.txt inoise_spectrum
.endc
.end
