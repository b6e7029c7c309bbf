.subckt cueban_iref VDD VSS REF_EN POWER_SEL IGB IBB

* ENABLE
XMEP ENB REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26    ; twice the nfet for a mid-rail trip
XMEN ENB REF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42     ; minimum

* CLAMPS
XMCP VGP REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; minimum, gates draw no current
XMCN VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42       ; minimum

* PMOS MIRROR
* Each PMOS is three 0.15 um devices in series. A longer single pfet_01v8 needs more gate drive
* than a 1.0 V supply leaves at ss and 0 C, and a single 0.15 um one has a gm/gds of 7. The stack
* keeps the short device's threshold and raises gm/gds to 31. Every stack has a switch at its VDD
* end at a third of its width, so all stacks drop the same millivolt or two and the mirror ratios
* hold. Only the low-power switch XMGA0 ever opens, the others are held on.
XMPA0 PA0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58    ; held on
XMPA1 PA1 VGP PA0 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; two units, 68 nA/um at gm/ID 14 with 0.68 V of drive
XMPA2 PA2 VGP PA1 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack
XMPA3 VGN VGP PA2 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack
XMPB0 PB0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58    ; held on
XMPB1 PB1 VGP PB0 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; diode, matches XMPA
XMPB2 PB2 VGP PB1 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack
XMPB3 VGP VGP PB2 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 as=17.4 ad=17.4 ps=120.58 pd=120.58    ; rest of the stack

* NMOS PAIR
* The core runs in weak inversion, where its current is n kT/q ln 8 / R. IGB therefore rises by
* 27% from 0 to 70 C at tt (67 to 85 uA) while the replica's gm/ID falls, and the replica's gm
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
* IGB comes from legs of 20 and 16 units. LOW_POWER opens XMGA0 in the larger, so IGB and with it
* M1's current fall to 4/9 while IBB and the well bias stay as they are. Equal legs left the
* low-power mean plus three sigma over mismatch at 0.476 mW.
XMGA0 PGA0 POWER_SEL VDD VDD sky130_fd_pr__pfet_01v8 w=200 nf=2 l=0.15 as=58 ad=29 ps=401.16 pd=200.58    ; low-power switch
XMGA1 PGA1 VGP PGA0 VDD sky130_fd_pr__pfet_01v8 w=600 nf=2 l=0.15 as=174 ad=87 ps=1201.16 pd=600.58    ; 20 units, 5/9 of the 74 uA into the gate-bias replica at tt
XMGA2 PGA2 VGP PGA1 VDD sky130_fd_pr__pfet_01v8 w=600 nf=2 l=0.15 as=174 ad=87 ps=1201.16 pd=600.58    ; rest of the stack
XMGA3 IGB VGP PGA2 VDD sky130_fd_pr__pfet_01v8 w=600 nf=2 l=0.15 as=174 ad=87 ps=1201.16 pd=600.58    ; rest of the stack
XMGB0 PGB0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=160 nf=2 l=0.15 as=46.4 ad=23.2 ps=321.16 pd=160.58    ; held on, a third of its stack as XMGA0
XMGB1 PGB1 VGP PGB0 VDD sky130_fd_pr__pfet_01v8 w=480 nf=2 l=0.15 as=139.2 ad=69.6 ps=961.16 pd=480.58    ; 16 units, the low-power current
XMGB2 PGB2 VGP PGB1 VDD sky130_fd_pr__pfet_01v8 w=480 nf=2 l=0.15 as=139.2 ad=69.6 ps=961.16 pd=480.58    ; rest of the stack
XMGB3 IGB VGP PGB2 VDD sky130_fd_pr__pfet_01v8 w=480 nf=2 l=0.15 as=139.2 ad=69.6 ps=961.16 pd=480.58    ; rest of the stack
XMI0 PI0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58      ; held on
XMI1 PI1 VGP PI0 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58      ; one unit, 2 uA into the body-bias replica
XMI2 PI2 VGP PI1 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58      ; rest of the stack
XMI3 IBB VGP PI2 VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58      ; rest of the stack

* WIRE LOADS
CWP VGP VSS 25f    ; runs past all five stacks
CWN VGN VSS 5f
CWK KICK VSS 2f
.ends cueban_iref
