Reference mirror headroom at 1.0 V
==================================

A single long pfet_01v8 for the reference's PMOS mirror needs about 1 V of gate drive at long L,
which a 1.0 V supply cannot give at ss and 0 C. A single 0.15 um device has enough drive but a
gm/gds of only 7, so the legs would follow their load voltage.

Fix: each PMOS is three 0.15 um devices in series. The stack keeps the short device's threshold and
raises gm/gds to about 31. The IBB leg then keeps 0.25 V across its top device at 1.0 V and 0 C,
against a saturation voltage of about 0.05 V.
