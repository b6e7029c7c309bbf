cueban reference start-up on supply ramps of 0.1 us, 10 us and 1 ms
.include ip/cueban.sp

* SUPPLY RAMPS
VFAST VDD_FAST 0 pwl(0 0 1u 0 1.1u {vdd})
VMID VDD_MID 0 pwl(0 0 1u 0 11u {vdd})
VSLOW VDD_SLOW 0 pwl(0 0 1u 0 1001u {vdd})

* ENABLES
* With no sequencer, REF_EN and BIAS_EN follow VDD through a resistor, as if PD stayed low.
RFAST VDD_FAST EN_FAST 100k
RMID VDD_MID EN_MID 100k
RSLOW VDD_SLOW EN_SLOW 100k

* PACKAGE AND BOARD
* Each copy sits in the package on the board, with the coils and the 50 ohm ports, as in the macro.
XMOUNT_FAST VDD_FAST 0 VDDC_FAST VSSC_FAST RFIN_FAST LGA_FAST G_FAST S_FAST D_FAST RFOUT_FAST cueban_mount
XMOUNT_MID VDD_MID 0 VDDC_MID VSSC_MID RFIN_MID LGA_MID G_MID S_MID D_MID RFOUT_MID cueban_mount
XMOUNT_SLOW VDD_SLOW 0 VDDC_SLOW VSSC_SLOW RFIN_SLOW LGA_SLOW G_SLOW S_SLOW D_SLOW RFOUT_SLOW cueban_mount
RIN_FAST RFIN_FAST 0 50
RIN_MID RFIN_MID 0 50
RIN_SLOW RFIN_SLOW 0 50
ROUT_FAST RFOUT_FAST 0 50
ROUT_MID RFOUT_MID 0 50
ROUT_SLOW RFOUT_SLOW 0 50

* REFERENCES
XFAST VDDC_FAST VSSC_FAST EN_FAST VSSC_FAST IGB_FAST IBB_FAST cueban_iref
XMID VDDC_MID VSSC_MID EN_MID VSSC_MID IGB_MID IBB_MID cueban_iref
XSLOW VDDC_SLOW VSSC_SLOW EN_SLOW VSSC_SLOW IGB_SLOW IBB_SLOW cueban_iref

* LOADS
XCORE_FAST VDDC_FAST VSSC_FAST RFIN_FAST LGA_FAST G_FAST S_FAST D_FAST RFOUT_FAST EN_FAST IGB_FAST IBB_FAST VWELL_FAST cueban_core
XCORE_MID VDDC_MID VSSC_MID RFIN_MID LGA_MID G_MID S_MID D_MID RFOUT_MID EN_MID IGB_MID IBB_MID VWELL_MID cueban_core
XCORE_SLOW VDDC_SLOW VSSC_SLOW RFIN_SLOW LGA_SLOW G_SLOW S_SLOW D_SLOW RFOUT_SLOW EN_SLOW IGB_SLOW IBB_SLOW VWELL_SLOW cueban_core

* LEG CURRENTS
* Ports 5 and 6 are IGB and IBB, given by number because ngspice ignores a port name here.
.probe i(XFAST,5) i(XFAST,6) i(XMID,5) i(XMID,6) i(XSLOW,5) i(XSLOW,6)

* Gear integration, because the trapezoidal rule rings in the probed currents after the kick.
.option method=gear

.control
set num_threads=1
tran 10n 1004u 0 0.5u

* FINAL CURRENTS
* Each window opens 2 us after its ramp ends, so a start that only leakage brings about reads low.
let igb_fast = -xfast:igb#branch
let ibb_fast = -xfast:ibb#branch
let igb_mid = -xmid:igb#branch
let ibb_mid = -xmid:ibb#branch
let igb_slow = -xslow:igb#branch
let ibb_slow = -xslow:ibb#branch
meas tran igb_fast_end avg igb_fast from=3.1u to=4.1u
meas tran ibb_fast_end avg ibb_fast from=3.1u to=4.1u
meas tran igb_mid_end avg igb_mid from=13u to=14u
meas tran ibb_mid_end avg ibb_mid from=13u to=14u
meas tran igb_slow_end avg igb_slow from=1003u to=1004u
meas tran ibb_slow_end avg ibb_slow from=1003u to=1004u

* FIGURES
let igb_100ns_ua = igb_fast_end * 1e6
let ibb_100ns_ua = ibb_fast_end * 1e6
let igb_10us_ua = igb_mid_end * 1e6
let ibb_10us_ua = ibb_mid_end * 1e6
let igb_1ms_ua = igb_slow_end * 1e6
let ibb_1ms_ua = ibb_slow_end * 1e6
compose igb_ends values igb_100ns_ua igb_10us_ua igb_1ms_ua
let iref_min_ua = vecmin(igb_ends)
print igb_100ns_ua ibb_100ns_ua igb_10us_ua ibb_10us_ua igb_1ms_ua ibb_1ms_ua iref_min_ua
.endc

.end
