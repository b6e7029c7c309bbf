Extracted length of res_high_po
===============================

Magic reports l of a res_high_po_0p35 segment as the length of its poly resistor marker (66/13),
with the li of each contact head reaching 0.08 um onto the body as the kit's own generator draws
it. Our first drawing made every marker 0.16 um shorter than the schematic's l, and extraction gave
38.74 and 31.34 um against 38.9 and 31.5 um. LVS does not compare resistor bodies, so only the
extracted netlist showed it.

Fix: each marker is drawn at the schematic's l, and the divider and Rbig segments now extract at
38.9 and 31.5 um.
