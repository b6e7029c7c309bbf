The kit's well diode leaks in ngspice
=====================================

We first carried the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on VWELL for the p-well
to deep n-well junction of M1. With it, VWELL came out at 0.11 V instead of 0.39 V at tt, and with
400 um² in one instance the operating point failed with a singular matrix at the anode.

Cause: the model's series resistance is 0.9 nohm scaled by the area, which stamps a conductance
of about 1e10 S. Double precision cannot hold the anode and the inner node apart, and the diode
then conducts about 1.4 uS per 25 um² to ground whatever its bias. A plain level 1 diode with the
same rs does the same, and one with rs of 1 ohm does not. The kit's pw2nd diode has the same
structure, so none of these diodes serves a DC run here.

Fix: the diode is left out of ``cueban_body_bias``. The capacitance that goes with it is about
0.1 pF, which adds about 20 ns to VWELL's 196 kohm time constant against a settling margin of about
1 us. The missing junction is listed in ``signoff/pending`` until it is carried in another form,
and the extracted layout will bring the overlap back as capacitance.
