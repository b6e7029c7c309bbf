Model of the macro in its package
=================================

Once the benches wrapped the analog macro in ``cueban_package`` and ``cueban_mount``, the model
bench still instantiated the bare ``cueban_analog`` with 8 ports and stopped on its first deck. It
now runs ``cueban_analog_board``, takes the coils and Rgate from ``cueban_mount`` and the pads and the
ground bond from ``cueban_package``, and finds its device paths through the instances of each level.

Ground bond
-----------

These runs were made on the core before the cascode's gate moved to VCAS, with the model of that
time (a series branch of ``rs`` and ``ls`` and a control capacitance ``cin`` with M1's Miller part).
With the pads added to that model, all to the board's ground, model_agreement missed at tt with
12.35 dB from the model against 13.38 dB from the transistors.

Two parts of the package did not fit that model.

- The pads and the chip's own capacitances return to VSSC, and VSSC reaches the board's ground
  through the 1 nH bond. The drain's swing through the D pad drives that bond, and the G pad
  carries the result into the gate. In the transistors at tt, the VSS bond alone raised S21 from
  12.80 to 13.37 dB with the pads in place, and both bonds raised it by 0.27 dB without the pads.
  With the pads tied to the board's ground instead, both bonds moved S21 by 0.04 dB.
- The G pad lies from G to ground, ahead of the source coil, and not across the control voltage.

The model therefore has a node for the chip's ground, joined to its own ground through ``lgnd`` and
``rgnd``, the series L and R of the package's chain from VSS to VSSC. Every shunt capacitance of the
chip returns to that node, while the coils and the ports sit on the board's ground. These structures
were compared in scratch runs at tt (``signoff sim signoff/cueban.toml model --corner tt``,
2026-12-25 01:54 UTC, scripts not kept), where the transistors gave 13.38 dB.

=================================================================  ===========  =========
Model                                                              S21 (dB)     Error
=================================================================  ===========  =========
G pad in cin, shunts to the board's ground (first try)             12.35        -1.03
G pad in cin, the other shunts to the chip's ground                12.25        -1.12
G's shunt ahead of the source coil, shunts to the board's ground   12.84        -0.53
G's shunt ahead of the source coil, shunts to the chip's ground    13.35        -0.02
as the row above, M1's Miller part in cpg rather than cin          13.84        +0.46
=================================================================  ===========  =========

The supply bond is left out. In the same runs on the earlier core, shorting the VDD bond moved the
transistors' S21 by 0.01 dB at tt and 0.03 dB at ff_hot. The S pad, which the earlier model also
left out, now sits on the source node.

Cascode gate on VCAS
--------------------

The redrawn core holds M2's gate and the replica's cascode gate on VCAS, fed from VDD by XRCAS
(res_high_po, about 2.5 kohm) and held to S by XCCAS (MIM, about 0.6 pF). Ccas carries the current
of M2's gate capacitances into the source coil, so the cascode's gate cannot be taken as an RF
ground, and the lumped form above had no place for it. The model now has M1, M1's drain (x), the
cascode's gate and the drain as nodes of their own.

- M1 is a transconductance g1 v + g3 v^3 from x to S with its output conductance, where v is the
  voltage across Cgs (M1's cgs, Cex and the G to S wiring). Cgd joins G to x.
- M2 is a transconductance gm2 and gmb2 from D to x with its output conductance. Its cgs and cgd
  join x and D to the cascode's gate, which reaches the supply through ``rcas`` and S through
  ``ccas``. A core with the cascode's gate on VDD gives ``rcas`` = 0, which ties the gate to ground.
- The bench finds the cascode by its channel from x to D, whatever net its gate is on, and takes
  that net as the cascode's gate. Cex is measured from the MIM units between G and S, and Ccas
  from those between the cascode's gate and S, so the two are never summed. Rcas is measured from
  its segments alone, as are Rbig and Rsh.

The extracted core also carries 7.6 fF of wiring from x to S and 7.4 fF from D to x, which now sit
between their own nodes.

M1's well
---------

M1 sits in an isolated p-well (VWELL) that is biased through a divider of 196 kohm (Thevenin), far
above the well's reactance at 1.4 GHz, so the model leaves the divider out. In the transistors at tt, S21 is 16.07 dB as drawn, 16.59 dB with
VWELL tied to VSSC by 1 uF, and 16.21 dB with VWELL tied to S by 1 uF (the bench's own
``transistors.sp`` with the capacitor added, about 2026-12-25 02:40 UTC, scripts not kept). The well is
therefore a node of the model. It is joined to G, S and x by the junction and gate-to-bulk
capacitances of M1, of the dummies beside M1 and of the wiring, and to the chip's ground by the
well diode ``Dwell`` of ``cueban_analog``, the gate-bias replica's junctions and the rest of its
wiring. M1's gmb1 acts on the voltage from the well to S.

The bench prints capbd, capbs, cgb and cgbo of every transistor with a terminal on M1's well, and
of M1 and M2, and places each value between the two nets it joins. The well diode's capacitance is
taken from the same operating point. M2's junctions land on VSS, the chip's ground.

Attempts at tt
--------------

Each row is a run of ``signoff sim signoff/cueban.toml model --corner tt`` on the current core, with
the transistors at 16.07 dB.

===================================================================  ===========  =========
Model                                                                S21 (dB)     Error
===================================================================  ===========  =========
cascode nodes, x to S and D to x wiring to the chip's ground         16.20        +0.13
as above, that wiring between its own nodes                          16.28        +0.21
as above, M1's well as a node with gmb1                              15.98        -0.09
===================================================================  ===========  =========

The first row was also run at the other corners, where the error reached +0.23 dB at ff_cold. The
third row is the bench as committed.

Results
-------

``signoff sim signoff/cueban.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2``
at commit 5cc9a55, runs ended 2026-12-25 02:46 UTC. The core and the attenuator are extracted, and
the reference and the coils are their schematics.

=========  ============  ======  ==============  ======  ==============  ========
Corner     s21_error_db  s21_db  transistor      nf_db   transistor      iip3_dbm
                                 s21_db                  nf_db
=========  ============  ======  ==============  ======  ==============  ========
tt         0.086         15.98   16.07           3.08    2.99            -8.16
ss_cold    0.090         13.75   13.84           3.13    3.04            +6.52
ss_hot     0.085         14.33   14.41           3.65    3.55            -8.26
ff_cold    0.043         16.71   16.75           2.71    2.63            -8.78
ff_hot     0.074         17.18   17.26           3.23    3.13            -5.37
=========  ============  ======  ==============  ======  ==============  ========

model_agreement (at most 1 dB), model_s21 (at least 8 dB) and iip3 (at least -15 dBm) are met at
every corner.

At ss_cold g3 is 0.0009 A/V³, against 0.029 at tt and -0.028 at ss_hot, so the gain barely changes
over the single tones and IIP3 reads +6.5 dBm there.

Planted fault
-------------

``tests/faults/gate_leg_width_slip.patch`` was applied in a detached worktree of commit 5cc9a55,
``make setup build`` was run there, and then the same command as above, ending 2026-12-25 02:48 UTC.

=========  ======  ==============  ============
Corner     s21_db  transistor      s21_error_db
                   s21_db
=========  ======  ==============  ============
tt         9.14    9.13            0.012
ss_cold    5.30    5.38            0.082
ss_hot     5.31    5.38            0.070
ff_cold    12.96   12.91           0.050
ff_hot     12.35   12.29           0.054
=========  ======  ==============  ============

model_s21 fails at ss_cold and ss_hot, so the fault is caught. Note that it no longer fails at tt.
On the core of the earlier runs the fault gave 6.16 dB there, and the redrawn core has about 2.7 dB
more gain at tt.

Open points
-----------

- The model's S11 differs from the transistors' by up to 9 dB (ff_cold, -26.2 dB against
  -17.0 dB) and by 3.4 dB at ss_cold. The model carries the attenuator as the bypass switch's
  channel resistance alone, without the switch's capacitances or its well diode. No row judges
  the model's S11.
- Rcas's noise enters at the cascode's gate, and the split of the noise run counts it with the
  input noise.
