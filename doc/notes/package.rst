Package at the pins
===================

Lg, Ld and Ls are off chip, so RFIN, LGA, G, S, D and RFOUT are pads, and the supply arrives
through bond wires. Every bench now wraps one package model around the on-chip macro
(``cueban_package`` in ``ip/cueban.sp``), and ``cueban_mount`` adds the board's coils and M1's gate
resistance:

.. list-table::
   :header-rows: 1

   * - Item
     - Model
   * - RF pads (RFIN, LGA, G, S, D, RFOUT)
     - 100 fF each to the chip's VSS
   * - Supply bonds
     - VDD and VSS each through 1 nH in series with 0.1 ohm to the board
   * - Off-chip parts
     - Ld and the supply source on the board's supply, Ls and the 50 ohm ports on the board's
       ground, Lg between the LGA and G pads

The rf benches wrap it around ``cueban_analog`` (``cueban_analog_board``), and the benches with the
sequencer around ``cueban_macro`` (``cueban``). The core bench of ``signoff/cueban_core.toml`` and
the startup and bodybias benches use the same subcircuits.

Failure
-------

The design of commit 5f9a09d, put in the package unchanged, fails S11, S22 and every stability row
at every corner. Run: ``signoff sim signoff/cueban.toml rf --samples 0 --out build/before_rf`` in
a checkout of 0665467 (the package level around that design), 2026-12-25, ended 02:48 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
     - lowest K, 0.1 to 10 GHz
   * - tt
     - 13.38
     - -5.80
     - -3.91
     - 3.51
     - 0.756
   * - ss_cold
     - 9.15
     - -4.15
     - -2.28
     - 4.07
     - 0.887
   * - ss_hot
     - 9.76
     - -4.26
     - -2.17
     - 4.65
     - 0.848
   * - ff_hot
     - 17.06
     - -7.72
     - -7.47
     - 3.30
     - 0.661

Two causes stack:

- The pad at G adds 100 fF to the 0.26 pF of Ct, which detunes the input match, and the pad at D
  detunes the output's L-match in the same way.
- M2's gate, Ld's return and the chip's ground were held together by Cdec alone, and with VSS
  behind its own bond every pad and M2's gate move with the chip's ground. The two bonds and the 4
  pF Cdec form a series loop near 1.8 GHz with almost no loss, and the cascode sees its gate driven
  through it. At tt K is lowest near 2.6 GHz.

Fix
---

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - Reason
   * - Cex
     - 0.18 pF
     - 0.10 pF (7 by 7 um)
     - absorbs the 100 fF pad at G
   * - M2's gate feed
     - strap to the VDD trunk
     - Rcas 2.5 kohm from VDD, Ccas 0.6 pF to S
     - the gate follows M1's source, not the bouncing chip supply
   * - Cdec
     - 4 pF from VDD to VSS
     - 2 pF behind 30 ohm of generic poly
     - damps the bond loop, whose impedance is near 22 ohm
   * - Cout
     - 0.40 pF
     - 0.43 pF (14.5 by 14.5 um)
     - retuned with Ld for the pad at D
   * - Ld
     - 26.4 nH
     - 21.5 nH
     - as Cout
   * - Rsh
     - 4.0 kohm
     - 2.5 kohm
     - holds S22 under -8 dB at ss_hot with the new output network
   * - Rgate
     - 1.3 ohm
     - 1.15 ohm
     - the pad at G lowers M1's share of G (``doc/notes/gate_resistance.rst``)

The core was redrawn for these parts, and ``signoff run signoff/cueban_core.toml`` passes on it.
The values came from scratch sweeps of the rf bench (not kept). Damping Cdec alone, or the RC in
M2's gate feed alone, left K below 1. Only the gate held to S together with the damped Cdec brought
every corner above 1.

After
-----

Run: ``signoff sim signoff/cueban.toml rf --samples 0`` at commit 166c22d, 2026-12-25, ended 02:50 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
     - lowest K, 0.1 to 10 GHz
     - lowest mu, 1 to 20 GHz
   * - tt
     - 16.08
     - -21.38
     - -19.09
     - 2.98
     - 1.161
     - 1.034 at 8.5 GHz
   * - ss_cold
     - 13.85
     - -16.04
     - -9.18
     - 3.03
     - 1.111
     - 1.034 at 8.1 GHz
   * - ss_hot
     - 14.42
     - -16.29
     - -8.95
     - 3.54
     - 1.125
     - 1.036 at 8.2 GHz
   * - ff_hot
     - 17.27
     - -16.69
     - -12.47
     - 3.12
     - 1.160
     - 1.032 at 2.0 GHz

The worst corners are ss_cold for S21 and S11 and ss_hot for S22 and the noise figure. The README's
results tables give every row at every corner from the CI run.

The sequencer's supply
----------------------

With the package, each clock edge's supply current rings the bond loop. In a 3 us cut of the wakeup
bench at tt (PD falling at 0.127 us, scratch decks run with ``signoff sim``, ended between 02:30 and
02:53 UTC, not kept), the chip's supply (VDD less VSS at the chip) swung up to 5.6 mV peak to peak
in the 30 ns after an edge, and ngspice needed 4102 time points, against 1318 with the bonds shorted
and 1089 with the sequencer on an ideal supply of its own. The cut's transient analysis took 54 s,
against 15 s with the bonds shorted.

``cueban_supply_filter`` now feeds the sequencer through 5 kohm of res_high_po with 2 pF of MIM on
its side. Each edge draws its charge from that capacitor. In the same cut the chip's supply swung up
to 57 uV after an edge, with 1614 time points. Trial values gave 96 uV and 1785 points (2 kohm and 2
pF) and 1568 points (5 kohm and 4 pF). At the plan's estimate of 0.7 uA for the sequencer, the
resistor drops under 5 mV, and an edge's charge (the average current over 8 edges a microsecond)
dips the sequencer's supply by about 40 mV, which its 4 MHz logic does not notice. A POWER_SEL rise
also charges the low-power switch's gate, about 0.2 pF (``doc/notes/sequencer_loads.rst``), from the
same 2 pF, for about 110 mV more, which recovers in some 10 ns. These are hand estimates. The modes
bench, which carries the filter and changes POWER_SEL while awake, meets its rows at every corner.
The 15 us wakeup bench then took 106 s at tt and 134 s at ff_cold (run d_w15 below).

Shorter wake-up runs
--------------------

The wakeup, wakeup_lowpower, interrupt and modes benches used to wait a microsecond before PD fell,
and the wake-up runs went on to 15 us. PD now falls after the first clock edge, at the same late
phase, and the wake-up runs end 5.47 us after it, so the final values are the mean of 4.47 to 5.47
us after PD falls. To check that this moves nothing, the wakeup bench with PD at 0.127 us was run
for 15 us at every corner (a scratch copy of the bench as ``d_w15``, ``signoff sim`` on 2026-12-25,
ended 02:39 UTC), and its figures were taken with the run cut at 15, 8.1, 7.1, 6.6 and 5.6 us.
Settling, READY's margin, VWELL and the active power agree to the printed digit between 15 and 6.6
us at every corner. At 5.6 us, the cut now used, the largest change was 0.3 ns of settling and of
READY's margin at ss_hot. The first cut ended at 6.6 us, and the fresh-clone CI of 5679112 with it
took 1919 s, so the wake-up runs were cut to 5.6 us and the sequencer bench to 9 us
(``doc/notes/sequencer_loads.rst``).

The shorter run watches the macro awake for about 1.7 us after READY rather than 10 us, so a
sequencer that resets itself late in a run (``doc/notes/ci_time.rst``) is seen in a shorter window.
The truncation tolerance of 1 that prevents that reset is unchanged.
