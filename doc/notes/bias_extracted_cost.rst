Simulation cost of the extracted bias cell
==========================================

The mixer sign-off took 36.1 and 38.9 CPU-minutes in the two clean-clone runs of this tree
(5950861 and c0eb1d3) against 27.7 for the landed tree 457687a on the same machine, and every bench
of the chain ran some 20 to 40 % longer (doc/timing.rst). Two changes could account for it: the LO
buffer at 152 units with its wider pair, and the bias cell simulated from its extraction.

``signoff sim signoff/mixer.toml chain two_tone --corner tt -j 2`` was run on three copies at once,
timed with /usr/bin/time (user and system CPU of the whole command):

======================================================= ===========
Tree                                                    CPU seconds
======================================================= ===========
landed tree 457687a (192-unit LO tail, schematic bias)  248
c0eb1d3 with the bias cell simulated from its schematic 265
c0eb1d3 as it is (rf_core, if_amp and bias extracted)   333
======================================================= ===========

The new LO buffer costs about 7 % and the extracted bias cell about 26 % of these transients. The
merged extraction holds 82 devices against the schematic's 68 (the drawn dummies, the MIM in four
units and the reference resistor's dummies) and 310 parasitic capacitors. Which of them sets the
step was not found, and the cost was not reduced. The four sign-offs stay at 40.9 CPU-minutes
against the 175 that the plan allows.
