Cueban mode changes while awake, and a wake-up into the mode asked for while PD was high
.include ip/cueban.sp

Xdut vdd 0 rfin rfout pd clk low_gain low_power ready cueban
Vdd vdd 0 {vdd}

* CLOCK AND PD
* Rising clock edges at 0.125 us plus multiples of 250 ns. PD falls 1 ns after the first
* edge, rises at 17 us and falls again 1 ns after the edge at 18.125 us.
Vclk clk_src 0 pulse(0 {vdd} 0.125u 1n 1n 124n 250n)
Rclk clk_src clk 100
Vpd pd_src 0 pwl(0 {vdd} 0.126u {vdd} 0.127u 0 17u 0 17.001u {vdd} 18.126u {vdd} 18.127u 0)
Rpd pd_src pd 100

* MODE PINS
* Each awake change comes 10 ns before a rising edge, the phase that loads it soonest and so
* leaves the least time before READY. LOW_POWER rises at 5.115 us and falls at 9.115 us, LOW_GAIN
* rises at 13.115 us, and LOW_POWER rises again at 17.5 us with PD high.
Vlow_power low_power_src 0 pwl(0 0 5.115u 0 5.116u {vdd} 9.115u {vdd} 9.116u 0 17.5u 0 17.501u {vdd})
Rlow_power low_power_src low_power 100
Vlow_gain low_gain_src 0 pwl(0 0 13.115u 0 13.116u {vdd})
Rlow_gain low_gain_src low_gain 100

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
save v(pd) v(clk) v(ready) v(vdd) v(low_gain) v(low_power) v(xdut.xchip.gain_sel) v(xdut.xchip.power_sel) v(xdut.xchip.xanalog.vwell) v(xdut.xmount.xld.mid) v(xdut.d) vdd#branch
tran 50n 23.5u
let vwell = v(xdut.xchip.xanalog.vwell)
let gain_sel = v(xdut.xchip.gain_sel)
let power_sel = v(xdut.xchip.power_sel)
let isense = v(xdut.xmount.xld.mid) - v(xdut.d)
let ivdd = -i(vdd)
wrdata modes.txt v(pd) v(clk) v(ready) v(vdd) v(low_gain) v(low_power) gain_sel power_sel vwell isense ivdd
.endc
.end
