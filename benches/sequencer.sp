Cueban sequencer alone over two wake-ups at opposite PD phases
Xdut vdd 0 clk pd low_gain low_power ref_en bias_en gain_sel power_sel ready cueban_sequencer
Vdd vdd 0 {vdd}

* CLOCK
* Rising edges at 0.125 us plus multiples of 250 ns, 1 ns edges through the pin's source.
Vclk clk_src 0 pulse(0 {vdd} 0.125u 1n 1n 124n 250n)
Rclk clk_src clk 100
Cclk clk 0 10f    ; clock wire past the flops

* PD
* PD falls 1 ns after the first rising edge, the late phase, and then 10 ns before one, the early
* phase, with one edge in reset between. Each wake-up lasts at least a period and 50 ns past
* READY's last edge, so that a READY one edge late still moves within it at 1.0 V, where the
* outputs come up to 45 ns after their edges: the first 4.6 us, the second 3.86 us.
Vpd pd_src 0 pwl(0 {vdd}
+ 0.126u {vdd} 0.127u 0 4.726u 0 4.727u {vdd}
+ 5.114u {vdd} 5.115u 0 8.975u 0 8.976u {vdd})
Rpd pd_src pd 100
Cpd pd 0 10f    ; wire to the reset pins and the first stage

* MODE PINS
* LOW_GAIN rises while PD is high, so GAIN_SEL loads on the BIAS_EN edge of both wake-ups.
* LOW_POWER rises half a period before edge 15 of the first wake-up. READY still rises on
* edge 15, and the synchroniser brings the pin to POWER_SEL on edge 17, where READY falls, two
* periods after its rise. PD rises a period and 100 ns later and cuts short the count that would
* raise READY again on edge 28, which the modes bench runs to its end. LOW_POWER stays high into
* the second wake-up, where POWER_SEL loads on the BIAS_EN edge.
Vlow_gain low_gain_src 0 pwl(0 0 0.05u 0 0.051u {vdd})
Rlow_gain low_gain_src low_gain 100
Vlow_power low_power_src 0 pwl(0 0 3.75u 0 3.751u {vdd})
Rlow_power low_power_src low_power 100

* LOADS
* Real gates and wiring that add up to the macro's load on each output (make loads).
.include benches/sequencer_loads.sp

* A truncation tolerance of 1. The default of 7 crosses a flop's D transition in steps of about
* 1.5 ns, so that a closed latch node can flip; 3 and 2 still reset the sequencer while awake in
* some mismatch seeds of the wakeup bench (doc/notes/ci_time.rst).
.option trtol=1

* KLU and device bypass take a run at tt from 22.5 s to 15.0 s of CPU. Over 24 seeds the worst
* offset moved by at most 19 ps. The macro benches run slower with bypass and keep the defaults
* (doc/notes/sequencer_flow.rst).
.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(pd) v(low_gain) v(low_power) v(ref_en) v(bias_en) v(gain_sel) v(power_sel) v(ready)
tran 50n 9u
wrdata sequencer.txt v(vdd) v(clk) v(pd) v(low_gain) v(low_power) v(ref_en) v(bias_en) v(gain_sel) v(power_sel) v(ready)
rusage time
.endc
.end
