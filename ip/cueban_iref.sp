.subckt cueban_iref VDD VSS REF_EN IGB IBB

* ENABLE
XMEP ENB REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26    ; twice the nfet for a mid-rail trip
XMEN ENB REF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42     ; minimum

* CLAMPS
XMCP VGP REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; minimum, gates draw no current
XMCN VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42       ; minimum

* PMOS MIRROR
* Each PMOS is three 0.15 um devices in series. A longer single pfet_01v8 needs more gate drive
* than a 1.0 V supply leaves at ss and 0 C, and a single 0.15 um one has a gm/gds of 7. The stack
* keeps the short device's threshold and raises gm/gds to 31.
XMPA1 PA1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; two units, 68 nA/um at gm/ID 14 with 0.68 V of drive
XMPA2 PA2 VGP PA1 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack
XMPA3 VGN VGP PA2 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack
XMPB1 PB1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; diode, matches XMPA
XMPB2 PB2 VGP PB1 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack
XMPB3 VGP VGP PB2 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack

* NMOS PAIR
* The core runs in weak inversion, where its current is n kT/q ln 8 / R. IGB therefore rises by
* 28% from 0 to 70 C at tt (18.5 to 23.7 uA) while the replica's gm/ID falls, and the replica's gm
* moves by only 7%. High res lowers IGB by 12% and low res raises it by 17%, so gm follows 1/R.
XMNA VGN VGN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58          ; 0.5 uA/um, gm/ID 21
XMNB VGP VGN NS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58      ; K = 8 so that IR is 74 mV and swamps offsets
XR1 NS VSS VSS sky130_fd_pr__res_high_po_0p35 l=15.6    ; 17 kohm, 74 mV at tt

* START-UP
* KICK rests high through XMSU, so XMS1 pulls the PMOS gates down as soon as XMSE closes. Once
* XMS2 carries a copy of the core current it overpowers XMSU and KICK falls.
XMSU KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42       ; 0.16 uA at tt, the only static cost
XMS2 KICK VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58            ; half of XMNA, at least six times XMSU
XMS1 VGP KICK KS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58          ; pulls VGP below 0.6 V in 25 ns at ss_cold
XMSE KS REF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58        ; matches XMS1

* OUTPUT LEGS
XMG1 PG1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1080 nf=4 l=0.15 as=234.9 ad=156.6 ps=1621.74 pd=1081.16    ; 36 units, 72 uA into the four-finger gate-bias replica
XMG2 PG2 VGP PG1 VDD sky130_fd_pr__pfet_01v8 w=1080 nf=4 l=0.15 as=234.9 ad=156.6 ps=1621.74 pd=1081.16    ; rest of the stack
XMG3 IGB VGP PG2 VDD sky130_fd_pr__pfet_01v8 w=1080 nf=4 l=0.15 as=234.9 ad=156.6 ps=1621.74 pd=1081.16    ; rest of the stack
XMI1 PI1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58      ; one unit, 2 uA into the body-bias replica
XMI2 PI2 VGP PI1 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58      ; rest of the stack
XMI3 IBB VGP PI2 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58      ; rest of the stack

* WIRE LOADS
CWP VGP VSS 20f    ; runs past all four stacks
CWN VGN VSS 5f
CWK KICK VSS 2f
.ends cueban_iref
