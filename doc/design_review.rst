Design review
=============

Faults 1 to 7 were found by reading the plan against the specification, by hand calculation.
Cases 8 to 10 came from a second reading of the plan, and we reproduced 8 and 10 in ngspice before
changing anything. The table keeps the failing case, its severity, what we changed, and the run or
test that covers it. Rows and benches are those of ``signoff/cueban.toml``.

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
       10 mV by 1.12 to 1.34 us after PD falls, about 0.35 us at most after BIAS_EN.
     - ``wakeup_settling`` and ``ready_after_settling`` at every corner. The kit's pw2dn diode could
       not be simulated (see ``doc/notes/pw2dn_leak.rst``) and is listed as pending.
   * - 3
     - A 1 ms supply ramp of the whole macro with its clock running takes about 100 minutes a corner.
     - critical
     - The startup bench ramps the reference alone (0.1 us, 10 us, 1 ms) with REF_EN following VDD
       through 100 kohm. The whole macro ramps only in the sleep bench.
     - ``reference_startup`` at every corner
   * - 4
     - An unbounded Rbig lets the gate settle too slowly (200 kohm takes 4.7 us at ss_cold).
     - serious
     - Rbig is 60 kohm and Cdc is 3.0 pF, about twelve times Ct.
     - ``wakeup_settling`` at ss_cold
   * - 5
     - With PD low while VDD ramps, the flops wake in any state and READY can be high before the bias.
     - serious
     - PD must be high while VDD ramps. Every unused sequencer state returns to reset.
     - ``sleep_ready_low`` (sleep bench). The Icarus reset test is pending with the logic bench.
   * - 6
     - A wake-up bench at the early clock phase hides 0.25 us, and a "final" value read from a
       moving end is not final.
     - serious
     - PD falls 1 ns after a rising CLK edge. The run lasts 15 us and final values are the mean
       of its last microsecond.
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
     - The drawn core is to be one cell with one netlist holding M1, M2, the MIMs, the gate-bias
       mirror and the body-bias generator.
     - Not built yet. The rule stands in the layout's pending row.
   * - 10
     - ngspice's .noise puts the source at the circuit's temperature. At 70 C a reading of 5.4 dB is
       really 5.9 dB for a 290 K source, so a 5.5 dB limit passes wrongly.
     - serious
     - The port resistances are noiseless in ngspice, so inoise is the added noise alone, and the
       noise figure is referred to a 290 K source at every corner.
     - pytest pad cases at 16.85 C and 70 C, a known 5.93 dB case, and ``noise_reference`` at every
       corner
