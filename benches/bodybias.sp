Cueban body-bias generator fed by the reference, loaded by the input device's well
.include ip/cueban.sp

Vdd vdd 0 pwl(0 0 0.1u {vdd})

* ENABLES
* REF_EN and BIAS_EN follow VDD through a resistor, as in a wake-up with no sequencer.
Ren vdd en 100k

* BLOCKS
Xref vdd 0 en igb ibb cueban_iref
Xgate vdd 0 en igb vwell g cueban_gate_bias
Xbody vdd 0 en ibb vwell cueban_body_bias
Xcore vdd 0 rfin lga g s d rfout vwell cueban_lna_core
Xlg lga g cueban_coil l=40n
Xls s 0 cueban_coil l=1.1n
Xld vdd d cueban_coil l=20n
Rsource rfin 0 50
Rload rfout 0 50

* BLOCK CURRENTS
* Ports 1 and 4 of Xbody are VDD and IBB; together they are everything the generator draws.
.probe i(Xbody,1) i(Xbody,4)
.option method=gear

.control
set num_threads=1
save v(vwell) xbody:vdd#branch xbody:ibb#branch
tran 10n 5u
let iblock = xbody:vdd#branch + xbody:ibb#branch
meas tran i_block avg iblock from=4u to=5u
meas tran vwell_end avg v(vwell) from=4u to=5u
let i_block_ua = i_block*1e6
let vwell_v = vwell_end
print i_block_ua vwell_v
.endc
.end
