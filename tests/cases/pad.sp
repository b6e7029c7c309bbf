Matched 50 ohm tee pads, 3 dB then 6 dB, for noise figure against loss
.options sparse

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
rseries1 in mid 8.5499   $ 50 (k - 1) / (k + 1), k = 10^(3/20)
rshunt mid 0 141.93      $ 100 k / (k^2 - 1)
rseries2 mid out 8.5499
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 3 dB PAD
sp lin 100 0.1e9 10e9
let Rbase = 50
wrs2p pad3db.s2p
option temp=16.85
noise v(out) vport1 lin 1 1.4e9 1.4e9
wrdata pad3db_290k.txt inoise_spectrum
option temp=70
noise v(out) vport1 lin 1 1.4e9 1.4e9
wrdata pad3db_343k.txt inoise_spectrum

* 6 DB PAD
alter rseries1 = 16.614
alter rshunt = 66.931
alter rseries2 = 16.614
sp lin 100 0.1e9 10e9
let Rbase = 50
wrs2p pad6db.s2p
option temp=16.85
noise v(out) vport1 lin 1 1.4e9 1.4e9
wrdata pad6db_290k.txt inoise_spectrum
option temp=70
noise v(out) vport1 lin 1 1.4e9 1.4e9
wrdata pad6db_343k.txt inoise_spectrum
.endc
.end
