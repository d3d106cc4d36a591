IM3 slope out of band on the extracted core
===========================================

The first whole sign-off on the extracted core (``make record``, before this fix) left the row
iip3_margin_lo_range unmeasured at two points: two_tone withheld the IIP3 because the IM3 slope fell
outside 3 +/- 0.3, at ff_hot with the LO 3 dB weak (2.06 and 2.29) and at ss_hot with the LO 3 dB
strong (2.43 and 2.70). Both are points where IIP3 is high, so at -30 dBm a tone the IM3 bins sit
lowest, and the extracted netlist adds enough nodes that the transient's default relative tolerance
leaves a numerical floor under them that bends the slope.

Runs at ff_hot with the LO 3 dB weak (``signoff sim signoff/mixer.toml two_tone --corner ff_hot --at
v_lo=0.3165``): default reltol gave slopes 2.06 and 2.29; reltol 1e-4 gave 0.08 and 0.84; reltol 1e-5
gave 2.83 and 2.96 and +5.83 dBm in 283 CPU-s; the default reltol with the tones raised to -25 and
-20 dBm gave 2.92 and 3.00, but those levels leave the weakly nonlinear range the review's slope rule
asks for, so they were not kept.

Fix: benches/two_tone.sp sets ``.options reltol=1e-5`` and keeps -30 and -25 dBm a tone. The run
``signoff sim signoff/mixer.toml two_tone -j 8`` on the extracted core then measured all twelve points
(four corners, and the LO 3 dB either side at each) with IM3 slopes from 2.74 to 3.04, fundamental
slopes from 0.997 to 0.999 and IIP3 from +5.83 dBm (ff_hot, LO weak) to +10.14 dBm (ff_hot, LO strong).
