Sequencer through the stock flow
================================

The sequencer goes from RTL to a routed layout through the kit's stock OpenROAD flow for
sky130hd (``flow/run.sh``, ``make flow``), and the SPICE netlist of every transistor bench is
written from the flow's final netlist. It holds the clock tree and port buffers and every cell
with transistors. Fill and tap cells have none, and the flow places no decap. The flow times
the slow (ss_n40C_1v28) and fast (ff_n40C_1v95) Liberty with a 5% derate and repairs hold to a
margin of 0.2 ns. The slow Liberty stops at 1.28 V, above the macro's 1.0 to 1.2 V, so only the
transistor benches check the sequencer at its own supply.

After routing, a Yosys check of the final netlist stops the build unless PD is still in the
input cone of the first synchroniser stage's D (cut at every flop) and the step count still has
its four flops. Synthesis runs with ``-nofsm``.

Port buffers
------------

The first run buffered PD and the three outputs with clkdlybuf4s50_1, a delay cell. At the slow
Liberty, BIAS_EN came 9.2 ns after the clock pin, 5.3 ns of it in that cell with a 1.9 ns edge
into 30 fF, against the 10 ns bound on the outputs.

Cause: the flow's ``buffer_ports`` chose the delay cell by itself. It shares the footprint of
the plain buffers, so the later resizing keeps it.

Fix: ``BUFFER_PORTS_ARGS`` names buf_2. The outputs now come 5.3 to 6.3 ns after the clock pin
at the slow Liberty.

Fast Liberty
------------

Hold slack of the final netlist, each Liberty alone with the flow's parasitics:

.. list-table::
   :header-rows: 1

   * - Liberty
     - Hold slack (ns)
   * - ff_n40C_1v95
     - 0.306
   * - ff_100C_1v95
     - 0.318
   * - ff_n40C_1v76
     - 0.366
   * - ff_n40C_1v65
     - 0.417
   * - ff_100C_1v65
     - 0.402
   * - ff_n40C_1v56
     - 0.475

We use ff_n40C_1v95, which leaves the least.

Decaps
------

The platform fills the rows with fill cells only. The gaps of four sites or more would take
about 40 decap cells, 80 MOS more on 510, which every transient run that holds the sequencer
would pay for. The sequencer sits on the macro's VDD, which the core's decoupling capacitor
holds, so we leave them out of the layout and the netlist.

Results
-------

``make flow`` with ``NUM_CORES=3`` took 75 to 88 s of wall time, of which clock tree synthesis,
global routing and detailed routing took about 10 s each. The runs below are ``signoff sim`` of
a scratch configuration that includes ``signoff/cueban.toml`` and adds the flow bench. The flow
bench gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup_slack_ns
     - 3.737 (slow, the 10 ns bound on READY)
   * - hold_slack_ns
     - 0.306 (fast, armed to REF_EN)

The transistor benches met their rows on the flow's netlist, and no figure moved by more than 8
ns, 1 mV or 0.1% from the old netlist's. The wake-up at tt brought READY 3.752 us after PD fell,
1.6 ns later than before, and ready_after_settling was 1073 ns at ss_cold. ``sequencer --corner
tt --samples 200 -j 3`` gave a worst offset of 0.0192 periods (4.8 ns, sample 50) and no wake-up
at a wrong edge in 400.

Simulation cost
---------------

The flow's netlist has 47 cells and 510 MOS, against 36 cells and 406 MOS from the plain Yosys
synthesis before it. The clock tree (three clkbuf_4 in two levels) and the four port buffers
add 54 MOS, and the flow's mapping 50 more. The tree also spreads each clock edge over two
buffer delays. On the sequencer bench at tt, ngspice took 14,798 Newton iterations against
11,107, and 26.9 s against 14.5 s of CPU. Without the tree (a hand-edited netlist, not kept) it
took 11,712. Smaller tree buffers (clkbuf_1) saved 3% of the iterations, and the flow's other
mapping settings (area script, no adder map, other ABC loads) gave 454 to 508 MOS after
synthesis against the stock 456, so we kept the stock settings.

Each bench was run once at tt on one core with either netlist side by side (``signoff sim ...
--corner tt --samples 0 -j 1``), on a machine shared with other runs, so the times are longer
than the README's:

.. list-table::
   :header-rows: 1

   * - Bench
     - Old netlist (s)
     - Flow's netlist (s)
     - Ratio
   * - wakeup
     - 56.5
     - 88.3
     - 1.56
   * - interrupt
     - 62.5
     - 83.5
     - 1.34
   * - sleep
     - 10.4
     - 15.9
     - 1.52
   * - main
     - 64.0
     - 81.7
     - 1.28
   * - sequencer
     - 19.2
     - 34.1
     - 1.78

The first CI run on the flow's netlist took 24.5 minutes on 8 cores, 20.7 of them in the benches,
and the 200 seeds of the sequencer bench took 103 of the benches' 160 CPU-minutes. On the
sequencer bench alone at tt, ngspice's KLU solver took the CPU time from 22.5 s to 19.5 s, and
device bypass with it to 15.0 s, for the same 14,800 Newton iterations. Over 24 seeds with both,
the worst offset moved by at most 7.6e-5 periods (19 ps) from the CI run's and no wake-up came at
a wrong edge. The wakeup bench at tt ran slower with bypass (88 s against 64 s, with KLU alone
64 s) and its settling time moved by 15 ns, and the interrupt bench's by 46 ns, so only the
sequencer bench uses them. The two configurations also run side by side in ``make test``, so the
drawn core's DRC, LVS and extraction no longer wait for the macro's benches.
