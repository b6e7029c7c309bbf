Cueban body-bias generator fed by the reference, loaded by the input device's well
.include ip/cueban.sp

Vdd vdd 0 pwl(0 0 0.1u {vdd})

* ENABLES
* REF_EN and BIAS_EN follow VDD through a resistor, as in a wake-up with no sequencer.
Ren vdd en 100k

* BLOCKS
* The blocks sit in the package, so their supply arrives through the bonds.
Xpackage vdd 0 vddc vssc rfin lga g s d rfout cueban_package
Xref vddc vssc en vssc igb ibb cueban_iref
Xcore vddc vssc rfin lga g s d rfout en igb ibb vwell cueban_core
Xlg lga g cueban_coil l=40n
Xls s 0 cueban_coil l=1.1n
* The load coil is a short here. Its loss would set a few mV across the core's output resistor,
* whose current from the core's VDD pin into D is no part of the generator's draw.
Vld vdd d 0
Rsource rfin 0 50
Rload rfout 0 50

* BLOCK CURRENTS
* Ports 1 and 11 of Xcore are VDD and IBB. M2's drain current comes through Ld and the replica's
* through IGB, so the two carry everything the body-bias generator draws and the clamps' leakage.
.probe i(Xcore,1) i(Xcore,11)
.option method=gear

.control
set num_threads=1
save v(vwell) xcore:vdd#branch xcore:ibb#branch
tran 10n 5u
let iblock = xcore:vdd#branch + xcore:ibb#branch
meas tran i_block avg iblock from=4u to=5u
meas tran vwell_end avg v(vwell) from=4u to=5u
let i_block_ua = i_block*1e6
let vwell_v = vwell_end
print i_block_ua vwell_v
.endc
.end
