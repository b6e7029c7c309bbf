Drain-to-source wiring of the cascode
=====================================

The first drawing of the core contacted every source and drain column of M2 along its whole 3 um,
with met1 and met2 straps of D and X side by side. Extraction put 26.5 fF between D and X, and
Rollett K of the extracted core fell to -4.4 at 6.9 GHz at tt, where the schematic gives 4.3.

Cause: M2 is a common-gate stage from X to D, so a capacitance from D back to X is positive
feedback, and the output port sees a negative resistance at high frequency. With only that
capacitance scaled in the extracted netlist, K at tt fell below 1 once it passed about 9 fF.

Fix: each column is contacted over part of its length only. Sources take the lower part (0.9 um in
M2, 1.4 um in M1) and go down to the X plate or the S bus, drains take the upper part and go up, so
no two straps of different nets run side by side. D to X fell to 7.4 fF, and S to X in M1 from
17.4 to 8.0 fF. K of the extracted core is now at least 1.34 from 0.1 to 10 GHz at every corner,
lowest at ss_cold.
