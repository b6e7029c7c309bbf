Extracted capacitance on the gate
=================================

The extracted core carries about 24 fF on G that the schematic does not, about 9% of Ct. The
largest parts are 11.3 fF to S, of which a bare 10 um MIM unit alone extracts 8.8 fF between its
plates beside the device, 4.4 fF to the isolated p-well under the gate bar, and 3.4 fF to X. The
kit's MIM model has an area term only, so none of this is counted twice.

On the first drawing, with Rbig at the top of the core and reached from G over 70 um of met3,
S11 at ss_cold was -7.4 dB against the specification's -8 dB. The schematic gives -10.9 dB there.

Fix: Rbig now sits beside Cex, so G reaches it over 3 um of met1, which took G to VSS from 6.7 to
2.9 fF. The gate bar and its met1 strap over the input array are at minimum height. S11 of the
extracted core is now -8.1 dB at ss_cold and -8.3 dB at ss_hot, which leaves little margin.

Cex is therefore 9.5 um a side instead of 10 um, in the schematic and the drawing. The core bench
on the extracted core (``signoff sim signoff/cueban_core.toml core`` at the five corners) then gave
S11 of -29.8 dB at tt, -12.7 dB at ss_cold and -13.0 dB at ss_hot, and S21 of 17.6, 14.6 and
15.2 dB.
