CI time
=======

Issue 11 asks for ``.ci/run`` in under 20 minutes on 8 cores with an empty HOME. With the modes in
place it took 26 minutes (1563 s, fresh clone, 2026-12-24 16:54 to 17:20 UTC), and after the first
cuts (main bench ending at 4.99 us, the sequencer's mismatch row last) ``make test`` alone took
20 min 43 s in ``/work/main`` at commit 0387e72 (run ended 18:54 UTC, ``/usr/bin/time``: 9360 s of
user time). Setup and build take about 110 s more, so CI would have taken about 22.5 minutes.

Cause: nearly all of the time is the transistor-level sequencer. From the run folders of that run
(time of each folder's files):

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Seconds in all
   * - sequencer bench over the 200 seeds of sequencer_steps_mismatch
     - 200
     - 5534
   * - wakeup bench over the 20 seeds of the locked mismatch rows
     - 20
     - 1232
   * - modes, main, interrupt, wakeup, wakeup_lowpower at five corners
     - 25
     - 2048
   * - everything else
     - 
     - 542

One sequencer run at tt took 24 s alone: 2 s to read the kit's models and 22 s of transient, 14.7 s
of it loading the devices over 14208 Newton iterations at 2733 time points (``rusage all``). The
macro benches pay the same clock edges plus the analog blocks, about 3.2 ms an iteration. Device
bypass, which helps the sequencer alone, adds time points in the macro benches (169 s against 67 s
for the wakeup bench at tt). Without KLU the sequencer run took 27.7 s against 18.6 s. A larger
vntol (10 and 100 uV) left the iterations within 6%.

Fix, in the order it was tried:

1. A truncation tolerance of 3 rather than 1 in the sequencer, wakeup, wakeup_lowpower, interrupt
   and modes benches. Over seeds 1 to 7 of the sequencer bench at tt, the worst offset moved by at
   most 0.0008 periods (0.2 ns) from trtol 1, and at trtol 4 by at most 0.0015, with 31% fewer
   time points at 3. At tt the wakeup bench's settling moved from 2.39345 to 2.39341 us and its ready
   margin from 1358.58 to 1358.60 ns; the modes bench's figures moved by at most 0.6 ns and 0.4 uW.
   At the default of 7 the modes bench failed (the signal still outside its band at the end of the
   run). The main bench keeps 1: at 3 its step reached 0.15 of the tone's period, past the 0.125
   that the gain fit takes. The sleep bench, with its clock stopped, prints every 50 ns rather than
   5 ns. Fresh-clone CI from 19:19 to 19:40 UTC: 1263 s, SIGNOFF PASS on all three configurations,
   the sequencer's 200 seeds at 24.8 s each against 27.7 s.
2. The planted power-switch fault ran the 15 us wakeup_lowpower bench, the longest part of the
   fault reruns. The new row lowpower_analog_power (the analog macro's power at the rf_lowpower
   bench's operating point, at most 0.45 mW at tt, 0.393 mW) catches it in a run of about a
   second, as the issue asks of a mode fault. The flow builds beside pytest and the drawn blocks'
   configurations, which do not need it. The main bench's PD falls 1 ns after the first edge
   rather than a microsecond later, and the sequencer bench ends 0.25 us sooner, still a period and
   50 ns past READY's edge. Fresh-clone CI from 20:32 to 20:52 UTC: 1194 s, SIGNOFF PASS on all
   three; the model bench's five corners, two at a time, now set the fault reruns (68 s).
3. The model bench's single tones run at 16 steps a period rather than 32, which took the model
   bench at tt from 25 s to 17 s. g3 moved by 1.3% and the model's IIP3 from -9.147 to -9.092 dBm;
   S21 and the other parameters did not move.

No seed count, corner or limit changed. The fresh-clone run that followed the third step is the
one the README's results and bench times name.

A trtol of 3 failed
-------------------

``make mismatch`` on the fresh clone of 30b4107 (trtol 3), started at 22:10 UTC, ran the wakeup bench
over 200 seeds at tt. In seeds 29, 31 and 85 the post script failed ("the signal is still outside
its band at the end of the run"): in seed 29 the sequencer reset itself while awake, about 12 us in,
with PD low, so READY, VWELL and the drain current fell and the wake-up started again. The 20 seeds of
the CI's mismatch rows do not include these three. The same decks with a trtol of 1 or 2 wake once and
stay awake (seed 29: settling 2.404 us at trtol 1 and 2.405 us at 2, ready margin 1348 ns at both;
seeds 31 and 85 at 2: 2.390 and 2.386 us). This is the coarse-step latch flip of
``doc/notes/sequencer_time_steps.rst`` again, not a circuit fault.

Fix: the five benches use a trtol of 2. That record run was stopped before its ss_cold part, so
``doc/mismatch.rst`` is not renewed, and the crossings record run at trtol 3 the same evening is
not committed. The CI time at trtol 2 is given by the fresh-clone run that follows this change.

A trtol of 2 failed too
-----------------------

The fresh-clone CI run of 96f9f4e (trtol 2), 22:38 to 22:59 UTC, ended SIGNOFF FAIL after 1239 s:
wakeup seed 9 at tt, one of the 20 seeds of the locked mismatch rows, gave "the signal is still
outside its band at the end of the run", the same reset while awake. Every bench that runs the
sequencer in transient is back at a trtol of 1, which passed the 200 sequencer seeds and the 20
wakeup seeds in every earlier run. No CI run of that state was made before the session ended, so
its time, expected near 20 minutes from the runs above, is not measured.

The sleep bench is back at its 5 ns print step. Its ``ready_max`` is the largest READY at the
simulator's time points, and a 50 ns step was not shown to keep a short READY glitch in view.

The package at the pins
-----------------------

With the package model in every bench, the sequencer's clock edges rang the supply bonds, and a 3 us
cut of the wakeup bench needed 4102 time points against 1318 with the bonds shorted
(``doc/notes/package.rst``). The sequencer's supply filter, a real part of the design, took that to
1614. The wake-up benches now start at the first clock edge, and their runs end 5.47 us after PD
falls (wakeup and wakeup_lowpower 5.6 us, interrupt 7.6 us, modes 23.5 us), which a 15 us run at
every corner showed to move settling by at most 0.3 ns. Case 30's reload while awake made the
sequencer bench 11.75 us long.

The fresh-clone CI of 5679112 (04:40 to 05:12 UTC, empty HOME) ended SIGNOFF PASS on all three
configurations but took 1919 s. From its run folders the sequencer's 200 seeds were 8547 s of
simulation, the wakeup bench's 25 runs 1705 s and the modes bench's five 1247 s, against about 13,600 s
in all. The sequencer bench now ends its first wake-up a period after the reload, before READY's
return, which the modes bench holds at every corner, and is 9 us long
(``doc/notes/sequencer_loads.rst``). The wake-up runs were cut from 6.6 to 5.6 us at the same time.
No seed count, corner, limit or tolerance changed.

The fresh-clone CI of 1dae828 (06:04 to 06:33 UTC, empty HOME) then took 1716 s, with SIGNOFF PASS on
all three configurations: 1520 s of rows in ``signoff/cueban.toml`` and 84 s of fault reruns. The
README's results tables and bench times come from it.

While the package was put in, the modes bench ran at all five corners beside two other
``signoff sim`` runs and two helpers' runs, and ngspice had not finished at tt and ss_cold when its
6 minute time-out came (2026-12-25, ended 03:06 UTC). The bench's minutes went from 6 to 15, a
time-out and not a limit. The same corners then finished and met every mode row, and in the CI of
1dae828 the modes bench took 283 s at tt.
