Low-power power over mismatch
=============================

In low power one of IGB's two legs opens, so M1 runs at a fraction of its full current while IBB and
the well bias stay as they are. The current falls with IGB, but the offset between the gate-bias
replica and M1 does not, so the power spreads more in low power than in high gain.

Failure
-------

With two equal legs of 18 units, low power kept half of IGB. Over 200 mismatch seeds of the
rf_lowpower bench at tt (``signoff sim signoff/cueban.toml rf_lowpower --corner tt --samples 200 -j 2
--out build/before/rf_lowpower.tt`` on the design of commit 5f2e90b, 2026-12-25, ended 02:38 UTC),
the analog macro's power had a mean of 0.3974 mW and a standard deviation of 0.0260 mW. The mean
plus three standard deviations was 0.4755 mW and the largest seed 0.4703 mW, above the low-power
budget of 0.45 mW.

Fix
---

The legs are now 20 and 16 units, and LOW_POWER opens the larger, so low power keeps 4/9 of IGB
rather than half. Full power still has all 36 units. Every stack keeps its switch at a third of its
width, so the mirror ratios hold as in ``doc/notes/low_power_leg.rst``. Legs of 19 and 17 units were
estimated, by scaling the mean and deviation with the current, to give about 0.449 mW, too close to
the limit, so they were not run.

.. list-table::
   :header-rows: 1

   * - Legs
     - Mean (mW)
     - Standard deviation (mW)
     - Mean plus 3 sigma (mW)
     - Largest of 200 (mW)
   * - 18 and 18
     - 0.3974
     - 0.0260
     - 0.4755
     - 0.4703
   * - 20 and 16
     - 0.3562
     - 0.0236
     - 0.4268
     - 0.4223

The 20 and 16 figures come from ``signoff sim signoff/cueban.toml rf_lowpower --corner tt --samples
200 -j 3 --out build/after/rf_lowpower.tt`` on the design of commit 166c22d, ended 02:48 UTC on the
same day. ``doc/mismatch.rst`` records the final design over the same seeds and at ss_cold.

The cost is gain in low power. At the five corners (``signoff sim signoff/cueban.toml rf_lowpower
--samples 0``, in a checkout of 5f2e90b at 02:54 UTC and on the legs of 166c22d at 02:44 UTC) the
lowest S21 fell from 9.34 to 8.47 dB at ss_cold, still above the 8 dB of lowpower_s21, and the worst
noise figure rose from 4.19 to 4.36 dB at ss_hot. Project row
lowpower_power_mismatch holds the power over the 20 seeds of active_power_mismatch at 0.45 mW or
less.

Over mismatch at ss_cold the lower current shows. In ``doc/mismatch.rst`` 5 of the 40 seeds of
rf_lowpower at ss_cold fall below 8 dB of S21, the lowest at 7.19 dB. No row holds low-power S21
over mismatch, and the miss stands in ``signoff/pending``.
