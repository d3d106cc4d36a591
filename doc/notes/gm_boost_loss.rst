T1 loading cancelled the gm-boost
=================================

The first front end (T1 primary 2 nH, 1:2 turns, C_T of 20 pF holding the tail at RF ground, C_m and
C_in of 4 pF each) gave 12.4 dB at tt in its sign-off run, and the same chain with T1 uncoupled and its secondary shorted
gave 13.5 dB. The antiphase drive therefore lost 1.0 dB. The secondary's leakage reactance,
omega Ls (1 - k^2), was about 44 ohm against a source-node load of about 20 ohm that is mostly
resistive, so the source swing lay 74 degrees away from antiphase and added little to v_gs. The heavily
loaded secondary also pulled rf_in down to 5.9 mV of the 10 mV that a matched port would see, and S11
was -6.6 dB.

The primary was cut to 0.8 nH at the same 1:2 turns, which cuts the leakage reactance to about 18 ohm.
C_T was cut to 0.5 pF, so it series-tunes the secondary loop (leakage plus the common-mode inductance
of the source coil) instead of grounding the tail, and the source swing moves towards antiphase. C_m
became 3.2 pF to match the new primary, and C_in 0.8 pF, which moves part of the drive from the gates
to the sources. The boost is now +2.0 dB against the same chain with T1 uncoupled, its secondary
shorted and the centre tap held at RF ground (``make boost``, runs/boost.txt), and S11 meets the -8 dB
stretch row at every corner.

The gain of the first front end was kept at tt, because IIP3 at ss_cold sets the limit. In a two_tone run at ss_cold that
read the drains as well as the IF outputs, the drains alone read +2.2 dBm and the whole chain +1.2 dBm, so R_F was cut to 1.55 kohm. A T1 of 1:1.41
or 1:1 turns gave more boost (up to +3.7 dB), but the specification asks for 1:2 turns. With 1:2 turns
and the small C_T, a C_in of 4 pF gave 14.5 dB at tt but only +1.0 dB of boost against the grounded
centre tap, and +0.1 dBm IIP3 at ss_cold.

The phasors of the first front end, the figures of the variants that were not taken and the drain
read-out come from sweeps of the chain and two_tone decks on copies of the netlists at tt and
ss_cold, which are not kept in runs/.
