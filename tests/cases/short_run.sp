RC transient that is stopped at 5 us of its 10 us
vstep in 0 pulse(0 1 1u 10n 10n 2u 4u)
rseries in out 1k
cload out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when time > 5u
tran 10n 10u
wrdata short_run.txt v(in) v(out)
.endc
.end
