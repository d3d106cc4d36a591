Short termination legs in the drawn core
========================================

The termination resistors R_T1 and R_T2 are two res_high_po_5p73 legs each, with l = 0.5 um in the
schematic. The kit's generator draws a leg's body 0.16 um shorter than its l, so a 0.5 um leg has a
body of 0.34 um, and Magic's full rules flag each of the four bodies under P+ poly.1a (resistor width
of at least 0.35 um). The kit's KLayout deck passes the same layout, and LVS matches it.

Legs of 0.51 um or more are clean in both decks. The legs are now 0.52 um long, which adds about
1 ohm to each 101 ohm leg, and rf_core passes both decks with zero errors
(``signoff run signoff/rf_core.toml --only drc,lvs,pex``).
