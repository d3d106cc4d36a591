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

rf_core has the same count: 383 devices in its extraction, 258 of them fingers of the tail sinks
and mirrors at L = 0.5 um.

Fix
---

``make extracted`` takes each cell's extraction from its own configuration (``signoff extract
signoff/rf_core.toml rf_core``, ``signoff extract signoff/if_amp.toml if_amp``) and merges the
parallel fingers of each transistor with scripts/merge_fingers.tcl. Fingers of one model with the
same gate, bulk, width, length and pair of diffusion nets become one device with the total width,
the finger count as nf and the summed diffusion areas and perimeters, as the schematic gives it.
Capacitors and resistors pass through unchanged. signoff/mixer.toml gives the merged netlists to
signoff as each cell's extracted netlist, and signoff matches them to the schematic before it
simulates them. if_amp falls from 364 devices to 49 and rf_core from 383 to 50. The cells' own
configurations keep signoff's extraction.

The kit's transistor model computes part of its threshold shift from the instance's width, so a
finger simulated alone is not quite one finger of a wider device. The merged netlist gives the
model the same width and finger count as the schematic. On the same tree at tt
(``signoff sim signoff/mixer.toml BENCH --corner tt``), against finger by finger:

====================== ================== ==================
Figure                 finger by finger   merged
====================== ================== ==================
chain cg_db            11.854 dB          11.811 dB
two_tone iip3_dbm      8.203 dBm          8.351 dBm
model iip3_dbm         7.906 dBm          8.061 dBm
ota_loop dm / cm       77.63 / 72.83 deg  77.61 / 72.81 deg
lo_leak isolation      73.02 dB           72.90 dB
chain, three runs      not timed          19 CPU-s
two_tone, three runs   1588 CPU-s         142 CPU-s
====================== ================== ==================

The two-tone figures on the merged netlists were checked at a finer step on a copy of the tree with
two_tone at 2.5 ps for both levels and the core fit at 2 ps (``signoff sim`` of two_tone at ss_cold
and ff_hot and of the model at ss_cold and tt), against the clean-clone sign-off at 5 and 4 ps:

=========================== =========== ==========
Point                       sign-off    finer step
=========================== =========== ==========
two_tone ss_cold            +6.54 dBm   +6.52 dBm
two_tone ss_cold, LO weak   +6.38 dBm   +6.37 dBm
two_tone ss_cold, LO strong +7.12 dBm   +7.11 dBm
two_tone ff_hot             +9.27 dBm   +9.29 dBm
two_tone ff_hot, LO weak    +6.99 dBm   +7.00 dBm
two_tone ff_hot, LO strong  +10.06 dBm  +10.07 dBm
model ss_cold               +6.01 dBm   +5.98 dBm
model tt                    +8.06 dBm   +8.05 dBm
=========================== =========== ==========

Every IM3 slope of the finer runs lay between 2.95 and 3.11 and every fundamental slope between
0.96 and 1.00, the model fit's included.
