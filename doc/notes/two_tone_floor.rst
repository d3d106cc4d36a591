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

Cheaper settings were tried at the two hard points, one run at a time on one thread, because reltol
1e-5 takes two_tone to about 270 CPU-s a point alone and about 520 s under the whole sign-off's load:
a 5 ps step with reltol 1e-5 (263 CPU-s, slopes 3.12 and 3.13 at ff_hot with the LO weak, but 2.54
and 2.75 at ss_hot with the LO strong); reltol 3e-5 (451 CPU-s, slopes 0.32 and 0.98 at ff_hot with
the LO weak); Gear integration at the default reltol (418 CPU-s, 2.04 and 2.08 there) and at reltol
1e-4 (440 CPU-s, -0.09 and 0.70 there). None was both in band and cheaper, so the bench keeps the
2.5 ps step with reltol 1e-5.

Fix: benches/two_tone.sp sets ``.options reltol=1e-5`` and keeps -30 and -25 dBm a tone. The run
``signoff sim signoff/mixer.toml two_tone -j 8`` on the extracted core then measured all twelve points
(four corners, and the LO 3 dB either side at each) with IM3 slopes from 2.74 to 3.04, fundamental
slopes from 0.997 to 0.999 and IIP3 from +5.83 dBm (ff_hot, LO weak) to +10.14 dBm (ff_hot, LO strong).
