Cueban drawn core with its coils and the reference in the package, S-parameters at 1.4 GHz
.include ip/cueban_iref.sp
.include ip/cueban_coil.sp
.include ip/cueban.sp

* The reference and the coils stay schematic, so they are included here rather than listed as
* cells, and the package comes with the board's level. Both enables sit on the chip's supply, as
* after a wake-up, and POWER_SEL is low for full power.
Xref vddc vssc vddc vssc igb ibb cueban_iref
Xcore vddc vssc rfin lga g s d rfout vddc igb ibb vwell cueban_core
Xmount vdd 0 vddc vssc rfin lga g s d rfout cueban_mount
Vdd vdd 0 {vdd}

* PORTS
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 200 points from 0.1 to 20 GHz put one at 1.4 GHz and one at 10 GHz.
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p rf.s2p

noise v(rfout) vport1 lin 1 1.4e9 1.4e9
wrdata noise.txt inoise_spectrum
.endc
.end
