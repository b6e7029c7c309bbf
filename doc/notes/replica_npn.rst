The body-bias replica is a vertical npn
=======================================

The plan's replica was an n+ to p-well diode (pw2nd) at about 2 uA, in a p-well that needs its own
deep n-well because it sits near 0.7 V. With that deep n-well on VDD the n+, the p-well and the deep
n-well are the kit's ``npn_05v5``. A bench with 2 uA into its base gave:

============  ==============  ===========================
Corner, temp  Base voltage    Collector current from VDD
============  ==============  ===========================
tt, 0 C       0.87 V          56 uA
tt, 70 C      0.79 V          89 uA
ss, 70 C      0.81 V          141 uA
ff, 0 C       0.85 V          29 uA
============  ==============  ===========================

The budget of the whole generator is 3 uA, and the pw2nd model alone shows neither the current nor
the higher voltage.

Fix: two ``npn_05v5_W1p00L1p00`` with collector tied to base, so the deep n-well sits on the
p-well and draws nothing from VDD. The diode-connected npn gives 0.78 V at 0 C and 0.66 V at 70 C
for 2 uA, and the divider ratio of 0.55 was set from it. The row ``body_bias_current`` bounds all
that the generator draws at tt.
