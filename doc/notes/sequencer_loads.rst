Sequencer loads and a mode change while awake
=============================================

Each sequencer output drives gates in one block of the analog macro. POWER_SEL drives the gate of
the reference's low-power switch XMGA0 (200 um, l 0.15), which is far larger than anything else
the sequencer drives. The flow used to load it with 0.07 pF and the sequencer bench with 70 fF.
The flow and the bench now take every output's load from a simulation of the macro, and the
sequencer bench changes LOW_POWER once while awake, so that the reload runs over the 200 mismatch
seeds of ``sequencer_steps_mismatch``.

Loads
-----

``make loads`` runs the loads bench (``scripts/sequencer_loads.py``), a command bench on the
extracted core and attenuator and the reference's schematic, as ``signoff/cueban.toml`` lists
them. Each output is ramped from 0 to VDD and back in 1 ns on its own copy of
``cueban_analog_board``, with the other enables as they stand when that output moves. The enables
go straight to ``cueban_analog``. The board is there because the core's drain and gate are biased
only through the off-chip coils. The load
is the charge into the pin over 100 ns from the edge, divided by the supply. REF_EN and BIAS_EN are
read on their rise alone, because they fall only when PD resets the sequencer. GAIN_SEL and
POWER_SEL take the larger of rise and fall. The same ramps on the bench's copies of the first gates
give the share of the load that the bench carries as transistors. The rest becomes a capacitor
beside them.

The loads at tt and the largest over the five corners:

.. list-table::
   :header-rows: 1

   * - Output
     - Drives
     - tt (fF)
     - Largest (fF)
     - Bench capacitor (fF)
   * - REF_EN
     - reference (schematic), enable inverter, clamp and start-up gates
     - 3.10
     - 3.40 (ff_hot)
     - 0.22
   * - BIAS_EN
     - core (extracted), two clamp inverters
     - 5.79
     - 6.00 (ff_hot)
     - 3.85
   * - GAIN_SEL
     - attenuator (extracted), gate inverter
     - 3.30
     - 3.45 (ff_hot)
     - 1.89
   * - POWER_SEL
     - reference (schematic), XMGA0
     - 177.66
     - 205.15 (ff_hot)
     - 3.51

The largest values are the ``set_load`` lines of ``flow/loads.sdc`` and the loads of
``benches/sequencer_loads.sp``. POWER_SEL's 205 fF is about 11% below the 0.23 pF that the review
estimated by hand from the gate area, and 2.9 times the 70 fF it was given before. It ranges from
154 fF at ss_cold to 205 fF at ff_hot. The reference is still a schematic with estimated wiring,
so POWER_SEL must be measured again once the reference is drawn.

A test in ``tests/test_loads.py`` holds every bench gate to the sizes of the device it copies in
``ip/``. Without it, a resized block (the merge that widened XMGA0 from 180 to 200 um) only moves the
capacitor beside the gate, and no figure shows it.

Flow
----

``signoff sim signoff/cueban.toml flow`` on the flow built with the new loads gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
   * - ``sequencer_routing``
     - 0 violations
   * - ``sequencer_setup``
     - 0.691 ns
   * - ``sequencer_hold``
     - 0.285 ns

The worst setup path does not end at an output. The flow drives POWER_SEL through a buf_4, and
OpenSTA, run by hand on the same netlist, parasitics and constraints with ``report_checks``, gives
POWER_SEL 7.77 ns after the clock at the slow Liberty corner and 2.23 ns of slack on its 10 ns bound
(0.90 ns and 9.10 ns at the fast corner).

Mode change while awake
-----------------------

LOW_GAIN still rises while PD is high, so GAIN_SEL loads on the BIAS_EN edge of both wake-ups.
LOW_POWER rises half a period before rising edge 15 of the first (late-phase) wake-up. READY rises
on edge 15, and the synchroniser brings the pin to POWER_SEL on edge 17, where READY falls.
LOW_POWER stays high, so POWER_SEL loads on the BIAS_EN edge of the second (early-phase) wake-up.
Each wake-up ends about 350 ns after READY's last edge, more than a period and 50 ns.

The earlier cut raised LOW_POWER half a period after edge 15, which moved the reload to edge 18
and READY's return to edge 29 and needed a 12 us run. Raising the pin before edge 15 kept every
step of that case, including two periods of READY high before it falls, in 11.75 us. That bench
took the fresh-clone CI to 1919 s, past its 30 minutes, because its 200 seeds were 8547 s of the
run's simulation. The first wake-up now ends a period and about 100 ns after the reload's edge,
before READY rises again on edge 28, which takes the bench to 9 us. READY's return eleven edges
after a load is held at every corner by the modes bench (``mode_ready_after_settling``), and the
count from a load is the same count that the wake-up's own READY edge 11 edges after BIAS_EN
takes over every seed. At 9 us the bench took 27.3 s of analysis at tt, beside two other runs,
and its worst offset was 0.0204 periods at tt and 0.1514 at ss_cold (``signoff sim
signoff/cueban.toml sequencer --corner tt,ss_cold --samples 0 -j 2``, 2026-12-25, ended 05:20 UTC). The measure
takes each mode output's expected level from its pin as sampled two edges before, and a pin
change within 5 ns of a rising edge fails the run.

``signoff sim signoff/cueban.toml sequencer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples
0 -j 2`` gave no wake-up at a wrong edge at any corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst offset (periods)
     - POWER_SEL after its edge (ns)
   * - tt
     - 0.0204
     - 5.1
   * - ss_cold
     - 0.1500
     - 37.5
   * - ss_hot
     - 0.0457
     - 11.4
   * - ff_cold
     - 0.0105
     - 2.6
   * - ff_hot
     - 0.0089
     - 2.2

At ss_cold and 1.0 V POWER_SEL is the slowest output, and it sets the worst offset. Its 37.5 ns is
beyond the flow's 10 ns bound, which the flow checks only at the Liberty's slowest supply of
1.28 V.

The row's mismatch run was made over the first 40 of its 200 seeds
(``signoff sim signoff/cueban.toml sequencer --corner tt --samples 40 -j 2``). Every one of the 80
wake-ups stepped at its edge, and the worst offset was 0.0225 periods (5.6 ns, seed 6) against the
row's 0.25. The full 200 seeds run in CI.

Run time
--------

CI runs this bench over 200 seeds, so its time counts 200 times. The bench's run log now ends with
ngspice's total analysis time. The machine was shared with other runs, so the times below moved by
up to a quarter between repeats ("alone" means beside no other run of ours). The iteration counts
do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Run
     - Total analysis time (s)
     - Iterations
     - Time points
   * - 8.5 us, mode pins raised only with PD high (branch ``package``)
     - the 12 us deck with the sources and stop time of ``package``
     - 28.2 alone, 39.1 beside another run
     - 13478
     - 3107
   * - 12 us, reload on edge 18
     - the bench before this change
     - 48.1 in its own signoff run, 48.5 and 50.7 beside another run
     - 18935
     - 4339
   * - 11.75 us, reload on edge 17
     - the bench after it
     - 45.6 beside the 12 us deck
     - 18545
     - 4243

The shorter run takes 2% fewer iterations. Nearly all of the cost is in the clock edges, and the
reload case adds thirteen periods to the first wake-up, so the bench stays about 38% more costly
than the 8.5 us one. With the loads of the merge (POWER_SEL 205.15 fF) the 11.75 us bench took
34.8 s at tt beside the ss_cold run. Neither the truncation tolerance of 1 nor any other tolerance
was changed.

Runs
----

All runs were made on 2026-12-25 (UTC) in the ``seq-loads`` branch after its merge of ``package``.

- ``make loads`` at commit 7c1c995, 03:22 UTC, in ``build/signoff/cueban.sim.loads``. It wrote
  ``flow/loads.sdc`` and ``benches/sequencer_loads.sp``, committed in 8f47262.
- ``make build`` and ``signoff sim signoff/cueban.toml flow --out build/signoff/seq.flow`` at
  8f47262.
- ``signoff sim signoff/cueban.toml sequencer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples
  0 -j 2 --out build/signoff/seq.after`` at 8f47262.
- The run-time table comes from ``signoff sim signoff/cueban.toml sequencer --corner tt --samples 0
  -j 1 --out build/signoff/seq.before.tt`` on the 12 us bench of 4f0836e with ``rusage time`` added,
  and from its run deck rerun by hand (``SPICE_USERINIT_DIR`` set to the run's ``spice`` folder),
  with ``rusage all``, beside the deck of the 11.75 us bench later committed in 86ad2d9 and beside
  the deck given the PD and LOW_POWER sources and stop time of ``package``. All of them carry the
  loads of 4f0836e (POWER_SEL 184.67 fF, before the merge widened XMGA0).
- ``signoff sim signoff/cueban.toml sequencer --corner tt --samples 40 -j 2 --out
  build/signoff/seq.after.mismatch`` at 8f47262, with only documents changed in the worktree. Its
  total analysis time was 34.5 s a seed on average, 47.1 s at most, two at a time.
- pytest on ``tests/test_loads.py``, ``tests/test_sequencer.py``, ``tests/test_datasheet.py`` and
  ``tests/test_flow.py`` at 8f47262: 170 passed.
