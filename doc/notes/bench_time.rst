Sign-off over its time budget
=============================

The clean-clone run of .ci/run took 32.4 minutes against 30, and the model bench at ss_cold ran
620 s against the 10 CPU-minutes that a single bench run may take (doc/timing.rst). Power-down, the
drawn IF amplifier and its own configuration add benches after that.

Cause
-----

A transient costs its number of time points times a cost a point, and parsing the deck with its
operating point takes about 2 s. At the default reltol the cost of a point grows by about 1.4 from
a 5 ps to a 10 ps step, so doubling the step saves about 30 % and halving a window saves its share
in full. At reltol 1e-5, which two_tone and the core fit need for their floor, the truncation-error
control holds the step near 5.6 ps whatever the maximum: a pair's upper level at 10 ps (two_tone)
or 8 ps (core fit) took 23100 and 21300 points in place of 13000 and 15000 and was no faster. The
cost of two_tone therefore stays with its four transients of 130 ns at 5 ps.

Runs
----

Every run is ``signoff sim signoff/mixer.toml BENCH --corner C -j 1`` on the extracted core, with up
to three of them and other work on the eight-core machine at once, so the CPU seconds (user and
system) are approximate. A corner runs every point of the bench's rows there (chain three, two_tone
three, s11 three frequencies in one run). The figures before a settling change were also read from
the same tables over the shorter window, which gives exactly what the shorter run gives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figure at tt, before and after
     - Figure at ss_cold, before and after
     - CPU s at tt
     - CPU s at ss_cold
   * - chain
     - 10 ps, window 50 ns (settling 50 ns kept)
     - cg_db 11.844, 11.843
     - cg_db 12.721, 12.716
     - 176, 76
     - 171, 74
   * - if_band
     - 10 ps, settling 20 ns
     - gain at 80 MHz 9.5728, 9.5699
     - bw_mhz 69.148, 69.099
     - 92, 51
     - 105, 53
   * - s11
     - settling 20 ns
     - s11_db -14.037, -14.039
     - s11_db -11.062, -11.065
     - 106, 82
     - 109, 75
   * - lo_leak
     - 5 ps, settling 15 ns
     - isolation_db 72.997, 73.040
     - isolation_db 72.025, 72.060
     - 29, 16
     - 26, 17
   * - model
     - core pair -17.5/-12.5 dBm at every corner, model_band at 10 ps and the default reltol
     - iip3_dbm 8.129, 8.180; cg_db 11.795, 11.829
     - iip3_dbm 6.0521, 6.0517
     - 305, 239
     - 383, 248
   * - two_tone
     - a level under the first at 4 ps
     - 8.475 (pair -15/-10 dBm, unchanged)
     - 6.752, 6.639
     - 226 a point, unchanged at 5 ps
     - 238, 252 a point

Other points: lo_leak at ss_hot 71.165 and 71.183 dB, its 20 mismatch samples there from 51.582
and 51.593 dB up, and the two samples run at tt 51.774 and 58.917 before, 51.774 and 58.914 after.
if_band at ss_hot changes by at most 0.0006 dB for 20 ns of settling in place of 50. The model at
ff_hot reads 9.290 before and 9.371 dBm after (cg_db 9.564, 9.597), and at ss_hot 6.965 and 7.017.
The model's run at ss_cold before the change stopped in its Icarus part, because the model's source
changed under it, so its 383 s cover the transistor runs and its figures come from its own
parameter file run through model/model.tcl afterwards.

Model's core fit. The first level was -15 dBm, so at ss_cold, whose core intercept of +7.8 dBm asks
for -17.5/-12.5 dBm on the 2.5 dB grid, the core ran three levels. With the first level at -17.5
and top at -12.5 dBm, every core above +5.5 dBm takes -17.5/-12.5 dBm and reuses the first level.
ss_cold keeps its pair, so its figures are unchanged to the last digit but for the band. At the other
corners the lower level moves 2.5 dB further under the intercept. Against the same pair at 2.5 ps
the model reads 8.180 and 8.144 dBm at tt and 9.371 and 9.359 dBm at ff_hot, core slopes 3.05 and
3.08 at tt. g_c is read 2.5 dB under the old level, with less compression (fundamental slope 0.98
against 0.96), so cg_db rises 0.03 dB and its distance to the chain's 11.844 dB at tt falls from
0.049 to 0.015 dB. The planted R_F slip gives -1.99 dBm at tt with every slope in band (core 3.05
and 3.08, IF 3.01 and 3.02, model 2.99), in 230 CPU-s.

model_band reads g_c at four tones of -40 dBm as ratios to the 20 MHz one. At 10 ps and the default
reltol the ratios at 40, 60 and 80 MHz move by 0.003 dB at most (11 s against 31 s).

two_tone at ss_cold. The rule picks -20/-15 dBm for an intercept under +8 dBm, where the -20 dBm
IM3 lies 23 to 30 dB over the floor of 5 ps. At ss_cold that pair read +6.752 dBm at 5 ps and +6.541
dBm at 2.5 ps, 0.21 dB apart, with IM3 slopes of 3.13 against 3.04. A level under the first now steps
at 4 ps: +6.639 dBm, slopes 3.08. At ff_hot with the LO 3 dB weak the same pair reads 6.994 (5 ps),
7.022 (4 ps) and 6.880 dBm (2.5 ps), so there the step's error does not fall smoothly, and both
steps stay within 0.15 dB. Eight of the twelve two_tone points take such a pair, each 6 to 11 %
longer.

Tried and not kept
------------------

- two_tone settling 25 and 20 ns in place of 30: +0.007 and +0.054 dB at ff_hot with the LO 3 dB
  strong, but +0.108 and +0.060 dB at ss_cold, where the upper IM3 slope reached 3.25 at 20 ns. The
  -20 dBm level at ss_cold still moves 0.07 dB between windows at 30 and 50 ns.
- RF tones that rise over 10 ns by a raised cosine, at ss_cold and -20 dBm: the residue in the 10 MHz
  IM3 bin for windows from 20, 25 and 30 ns was -74, -86 and -84 dBc with the abrupt start and -72,
  -87 and -85 dBc with the ramp, so it comes from the LO's start, not the RF's, and no shorter
  settling follows.
- The upper level of a pair at a coarser step: no faster at reltol 1e-5 (see Cause).
- Core fit settling 10 ns: the model's IIP3 at ss_cold fell 0.064 dB and the upper core slope rose
  to 3.28.
- s11 at 10 ps: +0.08 dB at 2.48 GHz (0.41 dB at 20 ps), the step's error on a reflection that is a
  small difference of port voltage and current. It stays at 5 ps.
- lo_leak settling 10 ns: +0.12 dB at ss_cold; 15 ns gives +0.03.
- lo_headroom at 10 ps after 10 ns: lo_drain_v 1.7 mV lower at tt, against 30 mV of margin in the
  code-11 row, for 90 CPU-s in all. Not changed.
- Device bypass (``.options bypass=1``): no change in time beyond the spread of repeated runs.

Fix
---

chain steps at 10 ps over a 50 ns window, if_band at 10 ps after 20 ns, s11 settles for 20 ns,
lo_leak steps at 5 ps after 15 ns, model_band steps at 10 ps at the default reltol, the core fit
starts at -17.5 dBm with top at -12.5 dBm, and two_tone runs a level under its first at 4 ps.
Scaled by the ratios above, the benches of the last clean-clone table (10052 s) come to about
8300 s, and the model's longest run to about 400 s against its 620 s.
