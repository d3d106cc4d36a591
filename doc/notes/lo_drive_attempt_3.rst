LO drive, attempt 3: the core's tail traded down
================================================

The LO tail sink stayed at 104 units of MD with R_L at two 468 ohm legs a side, the CML pair was widened
to 250 um a side and the core's tail sink cut from 64 to 60 units (2.78 mA at tt). Supply, gain and
two-tone IIP3 are from ``signoff sim signoff/mixer.toml chain two_tone`` on the extracted rf_core and
if_amp beside the schematic bias. Eta and steering are from the oppoint bench on the schematic with
the extracted LO-path capacitance of the landed layout beside it.

======== ========== ===== ======== ======== ==================================
corner   supply     eta   steering gain     two-tone IIP3 (LO 0 dBm; weak; strong)
======== ========== ===== ======== ======== ==================================
tt       19.37 mW   0.79  0.644    12.35 dB not run
ss_cold  15.42 mW   0.86  0.683    13.52 dB +3.68; +4.07; +3.48 dBm
ff_hot   23.60 mW   0.72  0.570    9.94 dB  +6.92; +9.36; +7.05 dBm
======== ========== ===== ======== ======== ==================================

Every chain row and every transistor IIP3 row held at ss_cold and ff_hot, the weakest being
iip3_margin_lo_range at +3.48 dBm (ss_cold, LO 3 dB strong) against +3 dBm, and the steering with
the LO 3 dB weak at ff_hot rose to 0.47. IIP3 at ss_cold stayed near +3.7 dBm, under the +5 dBm
of the stretch row iip3_plus5 that the model must reach, where the landed buffer gives +6.5 dBm
on the transistors and +6.0 dBm from the model. The model bench of this attempt at ss_cold
(``signoff sim signoff/mixer.toml model --corner ss_cold``) gave +3.05 dBm, so iip3_plus5 missed.

Two-tone runs on the schematic at ss_cold (``signoff sim scripts/config/variant.toml two_tone``, one
copy of the netlists each) then separated the LO tail from R_L and from the pair:

===================== ======== ======== ========= =============
LO tail sink          R_L      pair     core tail IIP3, ss_cold
===================== ======== ======== ========= =============
192 units (landed)    130 ohm  150 um   64 units  +5.54 dBm
192 units             130 ohm  250 um   64 units  +5.84 dBm
192 units             170 ohm  150 um   64 units  +5.79 dBm
176 units             142 ohm  250 um   64 units  +5.06 dBm
168 units             148 ohm  250 um   64 units  +4.59 dBm
160 units             156 ohm  250 um   64 units  +4.11 dBm
152 units             130 ohm  150 um   64 units  +4.11 dBm
152 units             170 ohm  150 um   64 units  +3.79 dBm
152 units             170 ohm  250 um   64 units  +3.71 dBm
128 units             196 ohm  250 um   64 units  +3.16 dBm
104 units             234 ohm  150 um   64 units  +3.37 dBm
104 units             234 ohm  250 um   60 units  +3.15 dBm
104 units             234 ohm  250 um   48 units  +0.83 dBm
===================== ======== ======== ========= =============

The intercept at ss_cold follows the LO tail current and the core's tail far more than R_L or the
pair. It falls by about 1.5 dB between 192 and 152 units, while the specification's budget leaves
the buffer about 5.1 mA (104 to 112 units). The mechanism was not found. A 20 mW chain therefore
misses iip3_plus5 at ss_cold. These schematic runs read 0.5 to 1.5 dB under the extracted chain,
so the next attempt looked for the least tail on the extracted core.
