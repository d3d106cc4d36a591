Short termination legs in the drawn core
========================================

The termination resistors R_T1 and R_T2 are two res_high_po_5p73 legs each, with l = 0.5 um in the
schematic. The kit's generator draws a leg's body 0.16 um shorter than its l, so a 0.5 um leg has a
body of 0.34 um, and Magic's full rules flag each of the four bodies under P+ poly.1a (resistor width
of at least 0.35 um). The kit's KLayout deck passes the same layout, and LVS matches it.

Legs of 0.51 um or more are clean in both decks, so the fix is a longer leg in the schematic, with the
leg count or width chosen to keep the termination value. Until lo_buffer changes, rf_core fails its
Magic DRC at these four places and nowhere else.
