LO drive, attempt 4: the least tail that holds IIP3
===================================================

The CML pair stayed at 250 um a side, where it switches the LO fully with the 0.45 V differential
drive, the core's tail went back to 64 units, and the LO tail sink was cut from 192 units of MD
in steps on the extracted core, with R_L raised each time to keep the landed drop. Two-tone IIP3 and
the model's IIP3 at ss_cold came from ``signoff sim signoff/mixer.toml two_tone model --corner
ss_cold`` on the extracted rf_core and if_amp beside the schematic bias.

========== ======== ============== =============================== ==============
LO tail    R_L      supply at tt   two-tone IIP3, ss_cold          model IIP3,
                                   (LO 0 dBm; weak; strong)        ss_cold
========== ======== ============== =============================== ==============
192 units  130 ohm  27.2 mW        +6.54; +6.38; +7.12 dBm         +6.01 dBm
176 units  142 ohm  26.0 mW        +6.59; +6.29; +7.29 dBm         +5.95 dBm
152 units  164 ohm  23.9 mW        +5.72; +5.61; +6.22 dBm         +5.19 dBm
104 units  234 ohm  19.4 mW        +3.68; +4.07; +3.48 dBm         +3.05 dBm
========== ======== ============== =============================== ==============

The 192-unit line is the landed buffer with its 150 um pair, from the clean-clone sign-off, and
the 104-unit line is attempt 3 with the core's tail at 60 units. The supply at 176 units is from
the oppoint bench. The buffer now has 152 units (7.3 mA at tt) and two 329 ohm legs a side, the
least tail that keeps iip3_plus5 at ss_cold. The whole sign-off of this circuit (``signoff run
signoff/mixer.toml``) met every row but supply_power_budget. Eta and steering below are from
``make oppoint`` and so is the supply at ss_cold and ff_hot:

======== ======== ===== ======== ========= ================================
corner   supply   eta   steering gain      two-tone IIP3 (LO 0 dBm; weak; strong)
======== ======== ===== ======== ========= ================================
tt       23.89 mW 0.66  0.695    12.19 dB  +7.38; +7.36; +7.52 dBm
ss_cold  19.01 mW 0.73  0.729    13.15 dB  +5.71; +5.61; +6.22 dBm
ff_hot   29.07 mW 0.59  0.629    10.02 dB  +8.74; +7.28; +8.96 dBm
======== ======== ===== ======== ========= ================================

The model gives +5.19 dBm at ss_cold against the +5 dBm stretch row, S11 is -11.3 dB at worst
(ss_cold) against -8 dB, and the LO drains hold 0.907 V at ss_hot with 1.71 V and ib_sel = 11
against 0.9 V. The gain at ff_hot rose from 9.7 to 10.0 dB. The lowest eta is 0.58, at ff_hot with
1.71 V and ib_sel = 11, and the LO tail sink keeps 133 mV above V_dsat at ss_hot_low_r with 1.71 V
and ib_sel = 11 (``make oppoint``). Supply power is 23.9 mW at tt, so supply_power_budget stays in
signoff/pending.
