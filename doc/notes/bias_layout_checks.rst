LVS and DRC misses while drawing the bias cell
==============================================

The bias cell is drawn with rows whose units may differ in width and net: every source and drain
strip and every gate strap leaves its row on a metal2 riser to a metal3 band of its net. The mirror
legs have 1 um fingers, too short for bands over the diffusion as in the IF amplifier's rows. Under
the mirror row, which spans the cell, the other rows stand in two columns either side of a channel
of metal4 tracks, and each column's bands run into the channel to its own track of the net. A net on
both sides is joined on the mirror row's band of that net, or else on a metal5 strap across the
channel.

The first drawing stacked every row in one column with the tracks on the right, 583 um by 267 um;
the two columns bring the cell to 545 um by 145 um (79,169 um2), most of its width the mirror row. A
via4 drawn at the cut's own 0.8 um left no cut in the GDS, and the metal5 straps joined nothing
until the via was drawn at Magic's 1.2 um contact size.

The first extraction matched no resistor. The row procedure counted the nets that need a band above
the ring in a variable that also held the number of legs, so the legs were placed one pitch to the
right of their ring, their end vias landed on the neighbouring leg, the reference resistor was
shorted to vss and LVS reported the ports vss and vss_ref shorted. The counter has a name of its own.

The kit's single-finger devices at L = 0.15 um carry a gate pad at each end, and the lower pad, which
nothing joins, is 0.067 um2 of metal1 against met1.6's 0.083 um2 (23 errors in the KLayout deck, 69
in Magic's). Every unit now has a lower strap at least 0.5 um long over its pads, as in the IF
amplifier. The vias on the ends of the 1.41 um and diffusion resistors were as wide as the contact,
wider than the 0.46 um riser above them (met2.5). They are now 0.26 um wide.

The band levels of a row were numbered from a fixed list of 16 positions, and the power-down fault
startup_held_off, which adds vdd as a gate net to the nfet switch row, made 17 and stopped the script.
The levels are now numbered by the net's place in the row's list. The cell then passes both decks with
zero errors and matches its schematic (signoff run signoff/bias.toml).
