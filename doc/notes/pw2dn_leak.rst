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

Fix: the junction is carried one level up, in ``cueban_analog``, as the kit's variant of the model
without series resistance (``libs.tech/ngspice/parasitics``), with the area and edge of the input
device's drawn p-well (272.5 um² and 71.5 um, from the layout script). That variant takes its
junction multipliers as parameters, so ``ip/cueban_well_junction.sp`` maps the combined library's
corner values onto them. It cannot sit inside the drawn core, because Magic extracts no such
junction and LVS would fail. A scratch run (not kept) of the reference and the schematic core at tt,
ff_cold and ss_hot with this diode on VWELL gave the same VWELL as without it (0.386 V at tt), so
it does not leak.

Magic extracts the overlap of the p-well and the deep n-well as a plain 38 fF from VWELL to VDD,
about a third of the junction's, so the two together overstate the well capacitance by about that
much, which lengthens VWELL's settling a little.
