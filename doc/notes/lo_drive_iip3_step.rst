IIP3 at a finer step with the 152-unit LO tail
==============================================

The lower LO tail moved every IIP3 figure, so the two-tone and model figures were checked again at a
finer time step. A copy of the tree at c0eb1d3 ran two_tone at 2.5 ps for both levels (5 and 4 ps in
the sign-off) at every corner with the LO at 0 dBm and 3 dB weak and strong, and the model with its
core fit at 2 ps (4 ps in the sign-off) at every corner, with ``signoff sim`` on the extracted
rf_core, if_amp and bias. The sign-off column is the clean-clone sign-off of c0eb1d3.

============================ =========== ==========
Point                        sign-off    finer step
============================ =========== ==========
two_tone tt                  +7.25 dBm   +7.24 dBm
two_tone tt, LO weak         +7.23 dBm   +7.23 dBm
two_tone tt, LO strong       +7.37 dBm   +7.34 dBm
two_tone ss_cold             +5.60 dBm   +5.55 dBm
two_tone ss_cold, LO weak    +5.50 dBm   +5.48 dBm
two_tone ss_cold, LO strong  +6.09 dBm   +6.03 dBm
two_tone ss_hot              +6.74 dBm   +6.72 dBm
two_tone ss_hot, LO weak     +6.50 dBm   +6.50 dBm
two_tone ss_hot, LO strong   +7.09 dBm   +7.04 dBm
two_tone ff_hot              +8.54 dBm   +8.53 dBm
two_tone ff_hot, LO weak     +7.11 dBm   +7.11 dBm
two_tone ff_hot, LO strong   +8.78 dBm   +8.73 dBm
model tt                     +6.99 dBm   +6.96 dBm
model ss_cold                +5.08 dBm   +5.05 dBm
model ss_hot                 +6.15 dBm   +6.13 dBm
model ff_hot                 +8.50 dBm   +8.49 dBm
============================ =========== ==========

Every figure moved by 0.07 dB or less. The IM3 slopes of the finer two-tone runs lay between 2.96
and 3.07 and their fundamental slopes between 0.956 and 0.987. The core fit's IM3 slopes lay between
2.98 and 3.12 and the model's own between 2.996 and 2.999. The stretch row of the model's IIP3 at
ss_cold keeps +5.05 dBm at the finer step, 0.05 dB above its limit.
