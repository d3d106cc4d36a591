LO drive, attempt 1: a narrower pair at 5.3 mA
==============================================

The LO tail sink was cut from 192 to 112 units of MD (5.3 mA at tt), R_L raised to two legs of about
446 ohm a side (L = 6.6 um, the same drop), and the CML pair scaled with the current to 90 um a side.
The figures below are from the oppoint bench on the schematic with the extracted LO-path capacitance
of the landed rf_core beside it (``signoff sim scripts/config/oppoint.toml oppoint --schematic``, the
bench that ``make oppoint`` runs). Two-tone IIP3 was not run for this attempt.

======== ========== ===== ======== =========
corner   supply     eta   steering gain
======== ========== ===== ======== =========
tt       20.24 mW   0.75  0.626    11.95 dB
ss_cold  16.11 mW   0.82  0.677    13.44 dB
ff_hot   24.63 mW   0.65  0.496    8.57 dB
======== ========== ===== ======== =========

Supply power stayed over 20 mW at this tail. The narrower pair did not raise eta. At the same tail
the pair was then run at 60, 90, 120, 150 and 200 um a side, and eta at ff_hot came out 0.59, 0.65,
0.68, 0.69 and 0.70, with the steering rising from 0.40 to 0.56. The 0.45 V differential drive
does not switch the pair fully, so the fundamental it delivers grows with a lower overdrive faster
than the drain capacitance takes it away. C_lo in four 30 um units in place of 25 um moved eta by
0.002. The pair was kept at 150 um and C_lo as it was for the next attempt.
