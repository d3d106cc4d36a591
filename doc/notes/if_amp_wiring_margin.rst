Wiring of the drawn IF amplifier and its phase margins
======================================================

The first drawing of if_amp (191.4 um by 180.9 um) ran every net on vertical metal3 tracks beside
the rows. The nets of both halves (sense, g1, cmfb, cref, the two tails and i_ota) had a track on
each side, every band ran out to both sides, and every gate bus was drawn above and below its row.
The extraction put about 240 fF of wiring on each first-stage output, 100 to 110 fF on sense, g1 and
cmfb, and 275 fF on each output. amp_loop on that extraction read the phase margins below, against
its own run on the schematic (``signoff sim signoff/if_amp.toml amp_loop --corner
tt,ss_cold,ss_hot,ff_hot``, with and without ``--schematic``).

The wiring capacitance of one net at a time was then taken out of the extracted netlist at ff_hot.
sense gave back 6.5 deg of the common-mode margin, g1 5.5 deg, cmfb 5.0 deg and the outputs 3.0 deg.
The first-stage outputs gave back 3.1 deg of the differential margin and the inputs 2.6 deg.

The layout now runs the nets of both halves on tracks over the rows, sense on the axis, and each
band reaches only its own track. Rows at L of 0.26 um and more strap their gates at the top only,
since the kit puts a pad at both ends of each finger there. R_G and R_S share one ring next to the
CMFB pair, and each capacitor sits beside the resistors it works with. The wiring on sense, g1 and
cmfb fell to 42 to 54 fF and on each first-stage output to 172 fF, and the cell to 161.6 um by
180.1 um.

========= ================== ================== ==================
Corner    schematic, dm / cm first drawing       as drawn now
========= ================== ================== ==================
tt        80.1 / 80.8 deg    73.1 / 64.5 deg    76.4 / 72.7 deg
ss_cold   88.8 / 87.5 deg    81.4 / 71.4 deg    84.9 / 79.6 deg
ss_hot    86.2 / 85.4 deg    79.4 / 69.5 deg    82.6 / 77.5 deg
ff_hot    73.4 / 74.9 deg    66.9 / 58.8 deg    70.1 / 66.9 deg
========= ================== ================== ==================
