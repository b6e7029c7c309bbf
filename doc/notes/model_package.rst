Model of the macro in its package
=================================

Once the benches wrapped the analog macro in ``cueban_package`` and ``cueban_mount``, the model
bench still instantiated the bare ``cueban_analog`` with 8 ports and stopped on its first deck. It
now runs ``cueban_analog_board``, takes the coils and Rgate from ``cueban_mount`` and the pads and the
ground bond from ``cueban_package``, and finds its device paths through the instances of each level.

First try
---------

With the paths moved, the pads were first added where the model already had a place for them: the
RFIN pad to cpin, the LGA pad to a new shunt between Cdc and the series input branch, the G pad to
cin, the D pad to cd and the RFOUT pad to cpout, all to the board's ground. model_agreement then
missed at tt, with 12.35 dB from the model against 13.38 dB from the transistors (1.03 dB).

Cause
-----

Two parts of the package did not fit that model.

- The pads and the chip's own capacitances return to VSSC, and VSSC reaches the board's ground
  through the 1 nH bond. The drain's swing through the D pad drives that bond, and the G pad
  carries the result into the gate. In the transistors at tt, the VSS bond alone raised S21 from
  12.80 to 13.37 dB with the pads in place, and both bonds raised it by 0.27 dB without the pads.
  With the pads tied to the board's ground instead, both bonds moved S21 by 0.04 dB.
- The G pad lies from G to ground, ahead of the source coil. Added to cin, it was scaled into the
  series branch with Ct / Cin as if it sat behind the coil, so the degeneration was mistaken.

Fix
---

The model has a node for the chip's ground, joined to its own ground through ``lgnd`` and ``rgnd``,
the series L and R of the package's chain from VSS to VSSC. Every shunt capacitance of the chip
(cpin, cplga, cpg, cd, cpout) returns to that node, while the coils, the control voltage and the
ports sit on the board's ground. The gate's shunt ``cpg`` (the G pad, M1's cgb and the gate's
wiring to VWELL, IGB, XR and the grounds) sits between the gate coil and a branch of ``rs`` (the
source coil's loss and gm Ls / Cin) and ``ls``. ``cin`` is Ct with M1's Miller part. The ground bond
feeds the output back into the input, so g3 is now fitted against the control voltage read from an
ac run of the model (``nlna#c``) in place of the former closed form.

We chose this structure from scratch runs at tt on the bench's own operating point of the current
core (``signoff sim signoff/cueban.toml model --corner tt``, 2026-12-25 01:54 UTC, scripts not kept).
The transistors gave 13.38 dB in each row.

=================================================================  ===========  =========
Model                                                              S21 (dB)     Error
=================================================================  ===========  =========
G pad in cin, shunts to the board's ground (first try)             12.35        -1.03
G pad in cin, the other shunts to the chip's ground                12.25        -1.12
G's shunt ahead of the source coil, shunts to the board's ground   12.84        -0.53
G's shunt ahead of the source coil, shunts to the chip's ground    13.35        -0.02
as the row above, M1's Miller part in cpg rather than cin          13.84        +0.46
=================================================================  ===========  =========

S pad and supply bond
---------------------

Both are left out of the model. The S pad (100 fF, 1.1 kohm at 1.4 GHz) lies across the source
coil's 9.7 ohm, and VDDC carries only Rsh's 4 kohm, the cascode's gate and the bias. In the same
scratch runs, with the model unchanged, the transistors' S21 moved as follows.

==================================  ==========  ==========
Transistors                         tt (dB)     ff_hot (dB)
==================================  ==========  ==========
as packaged                         13.375      17.062
without the S pad                   13.394      17.071
VDD bond shorted                    13.366      17.028
==================================  ==========  ==========

Results
-------

``signoff sim signoff/cueban.toml model --samples 0 -j 2`` on the current core, runs ended
2026-12-25 01:54 UTC:

=========  ==============  ==========  ==================  ========  =================  =========
Corner     s21_error_db    s21_db      transistor_s21_db   nf_db     transistor_nf_db   iip3_dbm
=========  ==============  ==========  ==================  ========  =================  =========
tt         0.023           13.35       13.38               3.68      3.51               -9.86
ss_cold    0.046           9.11        9.15                4.25      4.07               -7.65
ss_hot     0.048           9.71        9.76                4.84      4.65               1.01
ff_cold    0.248           16.84       16.59               2.95      2.79               -9.82
ff_hot     0.311           17.37       17.06               3.49      3.30               -6.46
=========  ==============  ==========  ==================  ========  =================  =========

The planted fault ``tests/faults/gate_leg_width_slip.patch``, applied to a scratch copy of the tree,
gave a model S21 of 6.16 dB at tt (transistors 6.32 dB), so model_s21 still fails on it.

At ss_hot g3 is small (0.0054 A/V³ against 0.036 at ss_cold), so IIP3 reads +1.0 dBm there. In
that run's single tones the gain rises by 0.009 dB from -40 to -28 dBm, against 0.12 dB at tt.
