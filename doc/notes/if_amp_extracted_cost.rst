Simulation time of the chain on the extracted amplifier
=======================================================

Once the chain runs if_amp from its extraction, every finger of every transistor in the amplifier is
a device of its own: 338 MOS devices where the schematic has 21, most of them in the output sinks
(160 fingers of 6 um) and the tail mirror (52 fingers). The benches that run the chain at the RF
step slow down with them.

On one chain deck at tt, taken from the same sign-off run and simulated alone on one thread, the
schematic amplifier took 66 CPU-s and the extracted one 198 CPU-s. Without the amplifier's wiring
capacitance the extracted netlist took 187 s, and with the parallel fingers of each transistor
merged by hand into one device with their total width (a copy for this comparison, not a netlist
that signoff makes) 68 s. The time goes into the device count, not into the extracted capacitance.

Measured at tt with ``signoff sim signoff/mixer.toml BENCH --corner tt -j 1``, in CPU-s:

=============================================== ========== ==========
Benches                                         schematic  extracted
=============================================== ========== ==========
chain (four runs) and if_band                   265        805
lo_headroom, lo_leak (21 runs), s11, bias_start 682        1850
two_tone, one run of two levels                 188        about 520
model                                           208        240 to 291
=============================================== ========== ==========

The schematic column ran with the resistors already at their drawn widths, before the amplifier's
layout key was set. two_tone at tt ran its three LO points on the extraction in 1588 CPU-s. The
model bench fits the core without the amplifier and drives the amplifier only at IF, so it keeps
its time.

No fix is made yet. The two levers are an extraction that merges parallel devices, given to signoff
as the cell's own extracted netlist, and fewer, wider fingers in the mirror, the sinks and the
stage-2 drivers, whose gates carry only bias or the first-stage output.
