Gate-bias replica mismatch
==========================

A 200-seed mismatch run of the wakeup bench at tt gave an active power of 0.765 mW on average with a
standard deviation of 10% and one sample at 1.053 mW, above the specification's 1.0 mW. The mean
plus three standard deviations was 1.006 mW.

Cause: the replica was one 3 um finger of M1 carrying 20 uA, so its threshold offset went straight
into M1's current. An operating-point run of the reference, the mirror and the core over 100 seeds
at tt (a scratch deck, not kept) split the spread as follows.

==========================  ==========================  ============================
Quantity                    Standard deviation          Share of the power spread
==========================  ==========================  ============================
M1 current over IGB         12% of N = 32               most of it
IGB from the reference      3.1%                        the rest
==========================  ==========================  ============================

Fix: the replica is four fingers at the same current density, placed at the centroid of M1's array,
so N is 8 and its offset halves. With IGB at 80 uA the ratio's spread fell to 5.7%, but the extra
replica current raised the mean power to 0.833 mW, and the mean plus three standard deviations was
still 0.973 mW in the same 100-seed run. IGB is therefore 72 uA (36 units of the reference's output
leg), which puts M1 near 600 uA at tt. That run then gave 0.754 mW on average, a standard deviation
of 0.043 mW and 0.883 mW for the mean plus three standard deviations, against our target of 0.95 mW.

The cost on the schematic at tt was 0.5 dB of S21 (18.2 to 17.7 dB) and 0.04 dB of noise figure
(2.44 to 2.48 dB). On the extracted core, ``make mismatch`` (200 seeds of the wakeup bench at tt,
recorded in ``doc/mismatch.rst``) gave 0.754 mW on average, a standard deviation of 0.046 mW, a
worst sample of 0.867 mW and 0.892 mW for the mean plus three standard deviations.
