LO drive, attempt 2: 104 units and the pair as drawn
====================================================

The LO tail sink was cut to 104 units of MD (4.97 mA at tt) with R_L at two 468 ohm legs a side
(L = 6.9 um, 234 ohm, which keeps the landed drop), the pair at 150 um a side and the core's tail at
64 units. Supply, gain and two-tone IIP3 are from ``signoff sim signoff/mixer.toml chain two_tone``
on the extracted rf_core and if_amp beside the schematic bias. Eta and steering are from the oppoint
bench on the schematic with the extracted LO-path capacitance of the landed layout beside it, as are
the supply figures at ss_cold and ff_hot.

======== ========== ===== ======== ======== ==================================
corner   supply     eta   steering gain     two-tone IIP3 (LO 0 dBm; weak; strong)
======== ========== ===== ======== ======== ==================================
tt       19.64 mW   0.79  0.602    11.99 dB not run
ss_cold  15.6 mW    0.86  0.646    13.30 dB +4.15; +3.97; +4.17 dBm
ff_hot   23.9 mW    0.71  0.508    9.23 dB  +8.31 dBm; withheld; +7.24 dBm
======== ========== ===== ======== ======== ==================================

Every chain row held, with 7.49 dB at ff_hot and the LO 3 dB weak and 0.929 V on the LO drains at
ss_hot, 1.71 V and ib_sel = 11. The two-tone run at ff_hot with the LO 3 dB weak withheld its
intercept: the IM3 slopes at -15 and -10 dBm a tone were 1.56 and 2.19, so iip3_margin_lo_range was
not measured there. The LO fundamental into each source at ff_hot was 2.63 mA, under the steering
rule's 1.25 (2/pi) I_T = 2.73 mA for the 3.43 mA core tail there, and with the LO 3 dB weak the
steering fell to 0.38 against 0.51 on the landed buffer. The IIP3 at ss_cold fell from +6.5 to
+4.15 dBm with the weaker steering.
