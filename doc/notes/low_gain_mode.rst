Low-gain mode
=============

The gain step must come before the gate, because the gate's swing sets compression once the input
is matched. We use a switched T of about 14 dB at RFIN, ahead of Cdc, drawn as its own cell
``cueban_attenuator`` (``doc/notes/attenuator_layout.rst``). In high gain an 800 um nfet bypasses
the T. In low gain it opens and a 150 um nfet closes the T's shunt arm.

Bypass switch
-------------

A plain nfet switch with its gate and body at AC ground puts its channel capacitance on RFIN. At
the 2 ohm that the noise budget allows, that capacitance detunes the input and costs about 1 dB of
noise figure. XS1's gate and its own p-well, isolated in a deep n-well on VDD, are therefore fed
through 40 kohm, so the channel floats at RF and follows the signal. The sizes came from scratch runs
on the extracted core with a schematic T (not kept). With a 300 um shunt switch in XS1's well, the
cost in noise figure at tt hardly moved as XS1 went from 700 to 2000 um (0.20 to 0.24 dB), so
capacitance and not resistance set it. XS1 is 800 um, 2.0 ohm at tt and 3.3 ohm at ss_hot.

The shunt switch XS2 shares no well with XS1. Its source is on VSS, and in a shared well its source
junction tied the well to ground at RF. With its body in the substrate and 150 um, the same scratch
runs gave a cost of 0.18 dB.

T section
---------

XR1A and XR1B are 33.5 ohm and XR2 is 10 ohm of the kit's generic poly, with XS2's 11 ohm at tt in
the shunt arm. Scaling every resistor together leaves the loss of a matched T unchanged to first
order, so the loss follows resistor ratios. XS2's resistance rises at the slow corners, where the
core's gain is lowest, and so takes less loss there. The low-gain S21 then spans less than the
high-gain S21 does.

DC paths
--------

The through path sits at VSS: the T's midpoint goes to VSS through 40 kohm, and XS1 conducts with
its gate at VDD. RFIN therefore has a DC path to VSS of 40 kohm in high gain and about 55 ohm in low
gain (XR1A, XR2 and XS2), and must be driven from a source at 0 V, because a series DC block ahead
of it fails the wake-up. The switches sit ahead of Cdc, so no switch can move VG or VWELL.

Cost in high gain
-----------------

The rf bench at tt, run with ``signoff sim signoff/cueban.toml rf --corner tt`` at 16:53 UTC on
2026-12-24 on commit 01cd1c5 and on a scratch copy of it with the attenuator taken out (RFIN on the
core's DC block) and the reference's legs as they were before the low-power switch:

=====================  =======================  ====================
Figure at tt           Without mode hardware    With mode hardware
=====================  =======================  ====================
S21                    17.32 dB                 17.19 dB
noise figure           2.62 dB                  2.83 dB
S11                    -19.6 dB                 -23.4 dB
=====================  =======================  ====================

Other ways
----------

- A switched shunt at RFIN alone, with the input held at S11 of -8 dB or better, leaves the shunt at
  43 ohm or more beside the 50 ohm input and can take at most 3.4 dB.
- De-Qing the load lowers the gain but not the gate's swing, so compression would not improve.
- A bypass of the whole core puts switches on both RF pins.
