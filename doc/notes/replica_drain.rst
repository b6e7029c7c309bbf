Gate-bias replica without a cascode
===================================

A plain diode-connected replica (one 3 um finger of M1) gave M1 only 474 uA at tt for 20.3 uA of
IGB, 73% of the intended 32 times, and 68 to 80% over the corners.

Cause: the replica's drain sat at its gate, about 0.66 V, while M1's drain sits at VDD less M2's
gate-source voltage, 0.18 to 0.46 V. At 0.15 um the drain-induced barrier lowering makes that
difference worth about a quarter of the current.

Fix: a replica cascode, one finger of M2 with its gate on VDD, between IGB and the replica's drain.
The replica's gate stays on IGB, which is above the cascode's source at every corner, so the
cascode stays saturated. M1 now carries 628 to 700 uA over the corners for N times IGB of 650 uA.
