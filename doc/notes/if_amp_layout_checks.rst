LVS and DRC misses while drawing the IF amplifier
=================================================

The first LVS of if_amp found a port cmfb with no device on it and the cmfb net unnamed. The pins of
the track nets were placed at one height for all, and the cmfb track, which runs only from the CMFB
loads to the CMFB pair, did not reach it. Each pin now sits on its own track, halfway along the first
band or stub that the track joins.

When R_G and R_S were first put in one ring, the lower ends of both pairs of legs stood on the ring's
bottom, and four nets shared one band level 1.7 um high. The bands came out 0.16 um high, the vias
missed them, and LVS found R_G and R_S open at o1 and at the outputs. R_S now hangs from the ring's
top, so the ends of each level belong to two nets, and res_row stops with an error when a level would
hold more than two.

Dropping the lower gate buses of the rows at L of 0.26 um and more left the lower gate straps 0.22 um
from the wide metal1 ties of the dummies, against 0.28 um in met1.3, and the strap of a
single-finger load at 0.067 um2, under met1.6's 0.083 um2. Those rows now keep 0.3 um more between
the fingers and the ring, and every strap is at least 0.5 um long. Both decks then report no errors.
