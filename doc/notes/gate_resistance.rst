Gate resistance of the input device
===================================

Magic extracts capacitance only and the kit's nfet_01v8 model has rgatemod = 0, so the poly
resistance of M1's gate is in no bench. From the drawing below we estimate 8.8 ohm at the kit's
typical parasitics, and give the gate 9 ohm. Carried as a resistor between the gate coil and G in
the level above the drawn core, it must be scaled to 1.3 ohm (see the last section).

Drawing
-------

M1's 32 inner fingers are 3 um wide with l = 0.15 um, in two islands of 16. Every finger now has
one licon at each end.

- The upper bar is strapped in met1 (0.29 um wide, 42 mcons) along the whole array. The strap
  joins the met1 of G, 1.03 um wide, which reaches the G label 4.5 um left of the array.
- The source straps cross the lower bar, so its li is cut into islands. Each island reaches a met1
  pad under a drain column (16 pads, one mcon and one via1 each).
- A met2 bar, 0.27 um wide, joins the pads. At the left end of the array it rises to the upper
  strap through met1 and met2 side by side (3.7 um by 0.32 um, 12 via1).

Kit values
----------

The typical parasitics are in ``$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice``.
The extract section of ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` gives the same figures in
milliohms, except 12.8 ohm/sq for li and 152 ohm for a poly contact.

=====================  ===============  =========
Quantity               Typical          Parameter
=====================  ===============  =========
poly sheet             48.2 ohm/sq      rp1
li sheet               12.2 ohm/sq      rl1
met1 and met2 sheet    0.125 ohm/sq     rm1, rm2
poly licon             145.28 ohm       rcp1
mcon                   9.3 ohm          rcl1
via1                   4.5 ohm          rcvia
=====================  ===============  =========

Fingers
-------

Under the gate a finger has 3 / 0.15 = 20 squares, so R_f = 964 ohm from end to end. Between
the diffusion edge and its licon, a finger runs 0.2 um at 0.15 um wide. It then runs 0.08 um
(upper bar) or 0.05 um (lower bar) under the contact, which we count at the licon's 0.17 um width.
That gives 87 and 79 ohm of poly, so with the licon each end has R_up = 232 ohm and R_low = 224 ohm.

A finger fed at one end acts as R_f / 3 behind its end resistance. Fed at both ends, it acts as
R_f / 12 behind the two end resistances in parallel.

============================  =====================  ==========
Contact                       One finger             32 fingers
============================  =====================  ==========
upper end only (as before)    232 + 321 = 553 ohm    17.3 ohm
both ends                     114 + 80 = 194 ohm     6.1 ohm
============================  =====================  ==========

Wiring
------

Each piece of wiring counts with the square of the share of the gate current that it carries. The
two ends of a finger have nearly the same resistance, so each bar carries half the current and its
wiring counts a quarter. Along a strap the share falls from one finger to the next. The upper
strap (0.43 ohm/um) carries the full current for 1.4 um to the first finger, falls from 1 to 1/2
over 7.2 um of the left island, carries 1/2 for 5.4 um past the replica and falls to 0 over 7.2 um
of the right island. In all, that is 3.2 ohm at the full current. Counted the same way, the lower
met2 bar (0.46 ohm/um, tapped at the pads) comes to 3.4 ohm.

=============================================  ===============  ======  =====
Piece (ohm)                                    At full current  Before  After
=============================================  ===============  ======  =====
met1 from the G label to the array             0.55             0.55    0.55
upper strap                                    3.2              3.2     0.81
upper mcons (42)                               0.22             0.22    0.06
stack at the left end                          0.9              .       0.23
lower met2 bar                                 3.4              .       0.86
lower pads (16 of one mcon and one via1)       0.86             .       0.22
fingers                                        .                17.3    6.1
total                                          .                21.3    8.8
=============================================  ===============  ======  =====

The li between each licon and its nearest mcon adds a few ohms to an end of about 230 ohm, so we
leave it out. A scratch nodal solve of the same network (not kept), with each finger cut into 40
segments, gave 21.30 and 8.77 ohm. The time constant of one finger is a few picoseconds, so at 1.4 GHz the fingers and
straps are plain resistors.

The kit's high corner (``res_high__cap_high.spice``: rp1 53.52, rcp1 213.88, rm1 0.139, rcl1
18.61, rcvia 11.85) gives 10.9 ohm (25.5 ohm as before) by the same steps. The low corner
(``res_low__cap_low.spice``) gives 6.7 ohm (17.0 ohm). We take the typical figure, rounded to 9 ohm.

Capacitance on G
----------------

The lower bar adds 8.7 fF on G. The table gives G's capacitors in the extracted netlist of
``signoff run signoff/cueban_core.toml``, first on the drawing with the upper bar only and then with
both bars.

==========  ============  ===========
G to        Before (fF)   After (fF)
==========  ============  ===========
S           10.48         15.10
VWELL       4.35          6.80
x           3.40          4.49
VSS         2.87          3.14
VDD         1.05          1.14
IGB         0.56          0.59
xr          0.31          0.45
LGA, RFIN   0.19          0.19
total       23.2          31.9
==========  ============  ===========

In scratch extractions (not kept) that each left out one part, the poly bar and its li came to
about 3 fF, the met2 bar to 2.4 fF, the pads to 1.9 fF and the left stack to 0.9 fF. Two other
choices were also extracted and dropped. A second join at the right end of the array added 1 fF and
took less than 0.01 ohm off in the nodal solve, and one continuous li bar in place of the islands added 0.6 fF.

The extracted core carries no gate resistance, so these runs show the capacitance alone.

======================================  ===========  ===========
Run, extracted core                     Upper bar    Both bars
======================================  ===========  ===========
core_s21, tt                            17.61 dB     17.43 dB
core_s21, ss_cold (worst)               14.60 dB     14.27 dB
core_s21, ff_hot                        19.45 dB     19.44 dB
rf bench S11, tt                        -29.8 dB     -21.8 dB
rf bench S11, ss_cold                   -12.9 dB     -10.5 dB
rf bench noise figure, tt               2.523 dB     2.525 dB
rf bench noise figure, ss_cold          2.546 dB     2.596 dB
======================================  ===========  ===========

The core_s21 rows are from ``signoff run signoff/cueban_core.toml`` and the rf rows from
``signoff sim signoff/cueban.toml rf --corner tt`` and ``--corner ss_cold``. Over half of the new
capacitance (4.6 fF) lies from G to S, in parallel with Cex, so trimming Cex can recover the input
match. That trim is left to the schematic.

Carrying it
-----------

The 8.8 ohm lies in series with M1's own gate capacitance, not with Cex or the wiring. At tt the
operating point of the model bench (``signoff sim signoff/cueban.toml model --corner tt``, both
bars) gives 137 fF for M1 (cgs 72 fF, cgb 21 fF, and cgd 24 fF times a Miller factor of 1.84). The
bench's input capacitance cin, everything at G, is 359 fF. A resistor between the gate coil and G
acts on the whole 359 fF, so there it must be 8.8 ohm × (137 / 359)² = 1.3 ohm at tt. A 9 ohm
resistor in that place would overstate the real part and the noise about sevenfold. The same
scaling takes the 21.3 ohm of the upper bar alone to 3.1 ohm at G.

To first order a series resistance R at G adds R / 50 ohm to the noise factor. At tt that is 0.062
for the upper bar alone and 0.026 with both bars, which takes the rf bench's 2.523 and 2.525 dB
to 2.67 and 2.59 dB. This is a hand estimate, not a bench run.

With the package
----------------

The package puts a 100 fF pad on G, and Cex fell from 0.18 to 0.10 pF to absorb it
(``doc/notes/package.rst``). Everything at G is then about 379 fF (359 fF less 80 fF of Cex plus
the pad), a hand sum rather than a new model run, and the resistor becomes 8.8 ohm × (137 / 379)² =
1.15 ohm.
