Cueban wake-up from PD with its sequencer in low power, late clock phase
.include ip/cueban.sp

Xdut vdd 0 rfin rfout pd clk 0 low_power ready cueban
Vdd vdd 0 {vdd}

* CLOCK AND PD
* Rising clock edges at 0.125 us plus multiples of 250 ns. PD falls 1 ns after the first edge,
* the latest phase, so the synchroniser waits the longest.
Vclk clk_src 0 pulse(0 {vdd} 0.125u 1n 1n 124n 250n)
Rclk clk_src clk 100
Vpd pd_src 0 pwl(0 {vdd} 0.126u {vdd} 0.127u 0)
Rpd pd_src pd 100

* LOW_POWER is high from the start, so the mode is loaded with BIAS_EN.
Vlow_power low_power_src 0 {vdd}
Rlow_power low_power_src low_power 100

* PORTS
Rsource rfin 0 50
Rload rfout 0 50

* A truncation tolerance of 1. The default of 7 crosses a flop's D transition in steps of about
* 1.5 ns, so that a closed latch node can flip; 3 and 2 still reset the sequencer while awake in
* some mismatch seeds of the wakeup bench (doc/notes/ci_time.rst).

* KLU and a 50 ns print step, which lets the step grow between clock edges, make the run two to
* three times faster with figures within 1 ns (doc/notes/bench_timesteps.rst).
.option trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(vdd) v(xdut.xchip.xanalog.vwell) v(xdut.xmount.xld.mid) v(xdut.d) vdd#branch
tran 50n 5.6u
let vwell = v(xdut.xchip.xanalog.vwell)
let isense = v(xdut.xmount.xld.mid) - v(xdut.d)
let ivdd = -i(vdd)
wrdata wakeup_lowpower.txt v(pd) v(ready) v(vdd) vwell isense ivdd
.endc
.end
