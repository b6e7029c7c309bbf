Design review
=============

Faults 1 to 7 were found by reading the plan against the specification, by hand calculation.
Cases 8 to 10 came from a second reading of the plan, and we reproduced 8 and 10 in ngspice before
changing anything. Cases 11 to 19 came from the review of the first landing, which read the plan
for the drawn core, the model and the sequencer, and ran a 200-seed mismatch run at tt. The tables
keep the failing case, its severity, what we changed, and the run or test that covers it. Cases 20
to 25 came from the review of the plan for the low-gain and low-power modes and of the signed-off
landing. Cases 27 to 33 came from the review of the plan for the modes' mismatch, the package and
the drawn reference. Rows and benches are those of ``signoff/cueban.toml``, ``signoff/cueban_core.toml`` and
``signoff/cueban_attenuator.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A replica junction sized as a ratio of M1's source, at about 1 uA, sits at 0.57 V at 0 C.
       Holding 0.42 V that way needs about 13,000 um² of junction.
     - critical
     - A small, hot replica sets a voltage and a res_high_po divider takes VWELL from it.
     - ``well_bias_limit`` (wakeup bench) and ``well_bias_alone`` (bodybias bench) at every corner
   * - 2
     - A well charged only through its own forward junction takes about 10 us, whatever the area.
     - critical
     - VWELL comes from a divider with a Thevenin resistance of 196 kohm, so it settles within
       10 mV by 1.18 to 1.43 us after PD falls, at most about 0.43 us after BIAS_EN (wakeup bench
       at the five corners in the CI run of 2026-12-24 04:16 UTC).
     - ``wakeup_settling`` and ``ready_after_settling`` at every corner, with the well junction of
       the drawn p-well carried in ``cueban_analog`` (see ``doc/notes/pw2dn_leak.rst``), and the
       VWELL settling line and plot of ``doc/datasheet.rst``
   * - 3
     - A 1 ms supply ramp of the whole macro with its clock running takes about 100 minutes a corner.
     - critical
     - The startup bench ramps the reference alone (0.1 us, 10 us, 1 ms) with REF_EN following VDD
       through 100 kohm. The whole macro ramps only in the sleep bench.
     - ``reference_startup`` at every corner
   * - 4
     - An unbounded Rbig lets the gate settle too slowly (200 kohm takes 4.7 us at ss_cold).
     - serious
     - Rbig is 64.6 kohm, two res_high_po segments, and Cdc is 3.0 pF, about twelve times Ct.
     - ``wakeup_settling`` at ss_cold, and the gate settling line of ``doc/datasheet.rst``
   * - 5
     - With PD low while VDD ramps, the flops wake in any state and READY can be high before the bias.
     - serious
     - PD must be high while VDD ramps. Every unused sequencer state returns to reset.
     - ``sleep_ready_low`` (sleep bench), and ``sequencer_reset``, the Icarus reset test of the
       logic bench
   * - 6
     - A wake-up bench at the early clock phase hides 0.25 us, and a "final" value read from a
       moving end is not final.
     - serious
     - PD falls 1 ns after a rising CLK edge. The run lasts 5.47 us after PD falls and final values
       are the mean of its last microsecond, which moves settling by at most 0.3 ns from a 15 us
       run at every corner (``doc/notes/package.rst``).
     - ``wakeup_settling``. The first synchroniser stage also takes PD as data, so the late case
       holds at ss and 1.0 V (see ``doc/notes/sequencer_reset_removal.rst``).
   * - 7
     - A 1.4 GHz tone over the whole wake-up forces a fine step for 4 us.
     - serious
     - The tone starts when READY rises, so the wake-up runs with a coarse step.
     - ``function_typical`` and ``function``, with the run time recorded
   * - 8
     - The replica's p-well needs a deep n-well. With that well on VDD the n+, p-well and deep
       n-well form a vertical npn. Fed 2 uA of base current, the kit's npn draws 29 to 141 uA from
       VDD over the corners, and its base sits at 0.85 V at 0 C, not at the pw2nd diode's 0.65 V.
     - critical
     - The replica is the kit's npn_05v5 with its collector tied to its base, so its deep n-well
       takes no current from VDD. The divider ratio of 0.55 was set from that model.
     - ``body_bias_current`` at tt, ``well_bias_alone`` and ``well_bias_limit`` at every corner
   * - 9
     - M1 and its replica are placed common-centroid in one well but belong to two cells that are
       checked apart, so neither layout can match its own netlist.
     - serious
     - The drawn core is one cell with one netlist holding M1, M2, the MIMs, the gate-bias mirror
       and the body-bias generator.
     - The drawn cell ``cueban_core`` with its netlist ``ip/cueban_core.sp``, matched by LVS in
       ``signoff/cueban_core.toml``
   * - 10
     - ngspice's .noise puts the source at the circuit's temperature. At 70 C a reading of 5.4 dB is
       really 5.9 dB for a 290 K source, so a 5.5 dB limit passes wrongly.
     - serious
     - The port resistances are noiseless in ngspice, so inoise is the added noise alone, and the
       noise figure is referred to a 290 K source at every corner.
     - pytest pad cases at 16.85 C and 70 C, a known 5.93 dB case, and ``noise_reference`` at every
       corner

The review of the first landing:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A model whose series RLC and transconductance are fitted to the S-parameters at 1.4 GHz
       reproduces S21 there exactly, so its agreement with the transistors checks nothing.
     - critical
     - The model bench takes M1's and M2's operating point from the extracted core, the coils from
       the macro's netlist, each MIM from its own run at the corner, the noise sources from .noise,
       and the cubic term from a single-tone amplitude sweep. No parameter comes from S-parameters.
       The model's own S21 has the row ``model_s21``.
     - ``model_agreement`` and ``model_s21`` (model bench) at every corner, and the fault
       ``gate_leg_width_slip.patch``, which fails ``model_s21``
   * - 12
     - Once the core is drawn, benches simulate its extracted netlist, so a fault that patches only
       the core's schematic moves nothing.
     - critical
     - Both circuit faults sit in the reference, which stays schematic. The layout fault patches the
       layout script and is rebuilt with ``make layout``.
     - Faults ``startup_enable_inverted.patch`` (``reference_startup``),
       ``gate_leg_width_slip.patch`` (``model_s21``) and ``core_deep_nwell_missing.patch``
       (``lvs``), all run in CI
   * - 13
     - Dropping PD from the first synchroniser stage's data input changes nothing in RTL, so as a
       logic fault it is never caught.
     - serious
     - The logic fault changes a step count (READY one edge early). The PD-phase hazard stays with
       the transistor wake-up bench.
     - ``wakeup_settling`` with PD falling 1 ns after a rising edge, and the fault
       ``sequencer_ready_early.patch``, which fails ``sequencer_bench``
   * - 14
     - With PD high from time zero and no clock, ``posedge PD`` never fires in Icarus, so a correct
       sequencer leaves its outputs unknown.
     - serious
     - The reset test starts with PD low and raises it after 5 ns.
     - ``sequencer_reset``, whose test raises PD 5 ns into the run. ``sleep_ready_low`` covers
       power-up with PD high.
   * - 15
     - Active power over 200 seeds at tt has a standard deviation of 10%, one sample above 1.0 mW
       and a mean plus three standard deviations of 1.006 mW.
     - critical
     - A four-finger replica at M1's current density with IGB of 72 uA (see
       ``doc/notes/replica_mismatch.rst``).
     - ``active_power_mismatch``, and ``make mismatch`` (``doc/mismatch.rst``)
   * - 16
     - Rollett K above 1 alone does not prove unconditional stability.
     - serious
     - The Edwards and Sinsky mu factor from 0.1 to 10 GHz, with K taken from scikit-rf.
     - ``stability_mu`` at every corner, and pytest cases with K above 1 and mu below 1
   * - 17
     - No bench raises PD again during a wake-up.
     - serious
     - A transistor bench raises PD 1 us into a wake-up for 1 us.
     - ``interrupt_ready_low``, ``interrupt_settling`` and ``interrupt_ready_after_settling``
       (interrupt bench) at every corner
   * - 18
     - ``signoff sim`` from a plain shell stops with "No module named 'measure'".
     - minor
     - ``make setup`` installs the measurement package into the virtual environment as an editable
       package.
     - ``signoff sim`` from a shell with only the environment active
   * - 19
     - In 4 of 200 seeds the transistor-level sequencer lost a wake-up, because the BIAS_EN flop
       appeared to take the new step's decode one edge early.
     - critical
     - No hold race in the circuit. At ngspice's default truncation tolerance a closed latch node
       flipped within one coarse time step. With a 10 ps step every master closes 0.8 ns after the
       edge and the earliest D change comes 1.8 ns after it. Every bench that runs the sequencer in
       transient uses a trtol of 1 (3 and 2, tried to shorten CI, failed), and the RTL and netlist are
       unchanged (see ``doc/notes/sequencer_time_steps.rst``).
     - ``sequencer_steps_mismatch`` over 200 seeds at tt

The review of the modes plan and of the signed-off landing:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A bypass switch for the attenuator sized by resistance alone puts about 3 pF of channel
       on RFIN, which detunes the input and costs about 1 dB of noise figure.
     - critical
     - The bypass switch's gate and its own p-well in a deep n-well are fed through 40 kohm, so
       the channel floats at RF, and the shunt switch has a well of its own. The rf benches ran
       with the attenuator in place from the first cut, and the attenuator is a drawn cell ahead of
       Cdc (``doc/notes/low_gain_mode.rst``). At tt the mode hardware costs 0.13 dB of S21 and 0.21
       dB of noise figure, against a budget of 0.5 and 0.3 dB.
     - the specification's ``s21``, ``s11`` and ``noise_figure`` in high gain at every corner,
       ``attenuator_bypass_loss`` on the drawn cell, and the before and after runs of the note
   * - 21
     - A mode asked for while PD is high or early in a wake-up is loaded only after READY, so at
       ss_cold a wake-up into low power settles after READY.
     - major
     - The mode outputs load the synchronised pins on the edge that raises BIAS_EN, and from then
       on any difference is loaded on the next edge and restarts the count
       (``doc/notes/sequencer_modes.rst``).
     - ``lowpower_settling`` and ``lowpower_ready_after_settling`` (wakeup_lowpower bench), the
       second wake-up of the modes bench, and the Icarus bench's pin changes with PD high and
       during the wake-up (``sequencer_bench``)
   * - 22
     - Reading READY from the first edge after a pin change fails a correct sequencer, because the
       two synchroniser stages take that edge and the next.
     - minor
     - The window opens 100 ns after the fourth rising edge after the change and closes at the edge
       that raises READY, so READY's own edge is not read.
     - ``mode_ready_low`` (modes bench), and its pytest cases with a glitch inside and outside
       the window
   * - 23
     - Swept to 20 GHz, K of the extracted core falls below 1 from 11 GHz at ss_cold and \|S22\|
       exceeds 1 near 14 to 16 GHz.
     - major
     - A 4 kohm res_high_po from D to VDD in the drawn core damps the cascode and lowers the output
       match's Q, and Ld and Cout were moved for it (``doc/notes/output_match.rst``). A resistor in
       M2's gate feed was not needed, and the gate feed is instead a low-resistance path to the
       decoupling capacitor (``doc/notes/cascode_gate_feed.rst``).
     - ``stability_wide``, ``lowpower_stability`` and ``lowgain_stability`` from 0.1 to 20 GHz at
       every corner, with ``s22_typical`` and ``s22``
   * - 24
     - M1's poly gate resistance is in no bench, because extraction is capacitance only and the
       nfet model has none.
     - minor
     - M1's gate is contacted at both ends, which takes the drawn estimate from 21.3 to 8.8 ohm. It
       lies behind M1's own gate capacitance, so ``cueban_analog`` carries it between the gate coil
       and G as 1.15 ohm with the G pad (1.3 ohm before the package), scaled by the square of that
       capacitance's share of G
       (``doc/notes/gate_resistance.rst``).
     - the rf benches' ``noise_figure``, ``s11`` and ``s21`` rows in every mode, with the resistor
       in place
   * - 25
     - The claim that res_high_po is noiseless in ``.noise`` holds for the kit's ngspice-folder
       library only.
     - refuted
     - None. The benches load the combined library, whose res_high_po is a noisy model resistor.
     - no change, so nothing new to cover
   * - 26
     - Found while drawing the output resistor: M2's gate strap reached the VDD trunk and the
       decoupling capacitor only through the n-well ring's li sides, about 228 ohm, which no
       capacitance-only extraction shows.
     - serious
     - A via stack and a met4 strap of its own take the feed to about 4.2 ohm
       (``doc/notes/cascode_gate_feed.rst``).
     - the estimate in the note, and the stability rows, which assume a grounded gate
   * - 27
     - Low-power power spreads more over mismatch than in high gain: 200 seeds of rf_lowpower at tt
       gave a mean plus three standard deviations of 0.476 mW.
     - major
     - IGB's legs are 20 and 16 units, and low power keeps the 16. The same 200 seeds give 0.427 mW
       (``doc/notes/low_power_mismatch.rst``).
     - ``lowpower_power_mismatch`` over the 20 seeds of active_power_mismatch, and the rf_lowpower
       tables of ``doc/mismatch.rst`` (``make mismatch``)
   * - 28
     - Every stability row prints 1.0001, mu at 0.1 GHz, so a real dip to that value elsewhere would
       read the same.
     - minor
     - The rf post script prints the lowest mu from 1 to 20 GHz with its frequency (commit 4c746ce),
       and the datasheet plots mu less 1 on a log axis in every mode.
     - ``mu_band``, ``lowpower_mu_band`` and ``lowgain_mu_band`` at every corner, the lowest-mu cases
       of ``tests/test_sparams.py`` and the mu plot's cases of ``tests/test_datasheet.py``
   * - 29
     - lowgain_compression had no lower bound, so gain expansion passed.
     - minor
     - ``min = -1`` on the row (commit 4c746ce).
     - ``lowgain_compression`` at every corner
   * - 30
     - POWER_SEL drives about 0.23 pF of switch gate, where the flow assumed 0.07 pF and the
       sequencer bench 70 fF, and the mismatch bench changed the mode pins only with PD high, so the
       reload never ran over mismatch.
     - minor
     - ``make loads`` measures each output's load on the analog macro at every corner and writes the
       flow's ``set_load`` lines and the bench's gates and capacitors. POWER_SEL takes 205 fF at
       ff_hot. LOW_POWER rises during the first wake-up of the sequencer bench, so POWER_SEL reloads
       on edge 17 and READY falls there, a period before PD rises (``doc/notes/sequencer_loads.rst``).
     - ``sequencer_steps_mismatch`` over 200 seeds, ``sequencer_setup`` and ``sequencer_hold`` with
       the measured loads, and ``tests/test_loads.py``, ``tests/test_sequencer.py`` (reload cases)
       and ``tests/test_datasheet.py`` (latency of the reload)
   * - 31
     - With VDD and VSS behind 1 nH bonds, K falls below 1 at every corner.
     - critical
     - The package model in every bench, M2's gate fed through 2.5 kohm and held to S by 0.6 pF, and
       2 pF of Cdec behind 30 ohm (``doc/notes/package.rst``). Supply pins beside the RF stage belong
       to the drawn macro, which is not built yet.
     - ``stability``, ``stability_mu``, ``stability_wide``, ``mu_band`` and their twins in the modes,
       with the package in place; the macro's pins stand in ``signoff/pending``
   * - 32
     - LGA, G, S and D are pads, yet no bench had a pad. 100 fF at G alone detunes the input.
     - major
     - 100 fF on every RF pin in every bench, Cex down to 0.10 pF, Cout to 0.43 pF and Ld to 21.5
       nH (``doc/notes/package.rst``). The coil and pad tolerance record (``make coils``) is not
       built yet.
     - every rf row with the package in place; ``make coils`` stands in ``signoff/pending``
   * - 33
     - With the IBB leg open every row passed, with VWELL at 3 uV.
     - critical
     - Project row ``well_bias_floor`` holds the settled VWELL at 0.25 V or more at every corner. The
       drawn reference's rows belong to the next drawn block.
     - ``well_bias_floor`` on the rf bench, and the planted fault ``tests/faults/bias_leg_open.patch``
       that it catches; ``iref_startup`` and ``iref_ibb_startup`` stand in ``signoff/pending``
   * - D1
     - A series DC block at RFIN fails the wake-up; the model's IIP3 read as the macro's; the latency
       table's ideal supply unstated.
     - major
     - The Pins, model and latency text say so.
     - documents only, no run here
