Numerical floor of the model's core fit
=======================================

The model bench fits g_c and a3 from the odd-order part of the drain-pin current of rf_core, read
through R_in, at -30 and -25 dBm a tone. With the same settings as two_tone (reltol 1e-5, 2.5 ps
step) the fit at tt gave an IM3 slope of 2.69 on the side that sets a3 (IM3 at 10 MHz), just outside
the 3 +/- 0.3 band, so the bench printed no figure. The other side (IM3 at 40 MHz) sits 6 dB lower in
a partial cancellation and gave slopes from 3.4 to 4.6 in every run below.

Runs of benches/model_core.sp at tt on the extracted core, one at a time (IM3 at 10 MHz, dB against
1 A of pin current):

.. list-table::
   :header-rows: 1

   * - Setting
     - -30 dBm
     - -25 dBm
     - IM3 slope
   * - 2.5 ps, reltol 1e-5
     - -176.17
     - -162.70
     - 2.69
   * - 2.5 ps, reltol 1e-6, without the compatibility mode of doc/notes/model_spiceinit.rst, where
       reltol 1e-5 read -176.45
     - -176.30
     - not run
     -
   * - 5 ps, reltol 1e-5
     - -175.61
     - -160.00
     - 3.12
   * - 1.25 ps, reltol 1e-5
     - -176.92
     - -162.68
     - 2.85
   * - 2.5 ps, R_in held by ideal sources in place of 1 uF
     - -176.17
     - -162.71
     - 2.69

The step, not the relative tolerance, sets the floor. The LO-rate current in the pin current is about
25 dB above the IF fundamental, and the trapezoidal error of that waveform lands in the IM3 bins at
about -90 dBc of the fundamental. At -25 dBm the IM3 bins lie 14 dB higher and read the same at 2.5 and
1.25 ps, so only the lower level needs the finer step. A fit from tones at 2.44 and 2.46 GHz (IM3 at 20
and 80 MHz, a 50 ns window) was also tried to halve the cost. Its IM3 at 80 MHz lay 108 deg from the
fundamentals' phase at ss_cold, which leaves the sign of a3 undecided, and the tones are not the
specification's, so it was not kept.

Fix: benches/model_core.sp runs the -30 dBm level at 1.25 ps and the -25 dBm level at 2.5 ps, and the
bench takes a3 from the side of larger IM3, which must hold both slope checks. The slopes of the other
side are printed and not judged.

Levels that follow the intercept
--------------------------------

Cause, as found: the floor scales with the tones, so it sits at a fixed distance under the
fundamental, while the IM3 of a fixed pair of levels falls 2 dB for every dB of intercept. At -30
dBm a tone and an intercept near +8 dBm the IM3 lay only 12 to 14 dB above the floor. No fixed pair
serves every circuit the rows judge, because two equal tones compress each fundamental by 3 P /
P_IIP3 and a pair high enough to clear the floor at +10 dBm compresses a +0 dBm block so far that
its fundamental slope leaves 1 +/- 0.1.

Fix: the core fit and two_tone choose their levels from the run's own intercept
(measure::two_tone_levels). A first level at -15 dBm a tone gives an estimate, and the pair is
taken on the 5 dB grid through it, with the upper level at most 18 dB under the intercept and at
most -10 dBm, and the lower one 5 dB under that. The IM3 of the lower level then lies 46 to 56 dB
under its fundamental, so at least 28 dB above the floor of a 5 ps step. A healthy circuit, whose
intercept lies above +3 dBm, reuses the first level and costs two levels, as the fixed pair did.
The pair is checked again against the intercept it measures, with 0.5 dB of hysteresis, and moved
if the estimate was off. Known-answer tests at intercepts of -5, 0, +5 and +15 dBm, with a floor
in phase with the IM3 and a fifth-order term, are in tests/measure.test.

With the levels moved, the step is no longer what holds the figure at the top of the grid. At the
highest intercept that a row judges (ff_hot, LO 3 dB strong) the pair -15/-10 dBm gave +10.29 dBm
at 2.5 ps and +10.30 dBm at 5 ps on the chain, and +11.27 and +11.34 dBm on the core fit (make
im3_sweep, runs/im3_sweep.txt, 64 of its 176 runs). Lower in the grid the core is less forgiving.
Its floor lies near -77 dBc at 5 ps, and at ss_cold, whose core intercept of about +7.8 dBm puts
the pair at -20/-15 dBm, the lower level's IM3 sits only 21 dB above it. Single-level runs of the
sweep's core bench at ss_cold (build/work runs of scripts/config/im3_sweep.toml, not kept) gave:

.. list-table::
   :header-rows: 1

   * - Pair
     - 2.5 ps
     - 4 ps
     - 5 ps
   * - -20/-15 dBm
     - +7.72 dBm
     - +8.00 dBm
     - +8.10 dBm
   * - -17.5/-12.5 dBm
     - +7.81 dBm
     - +7.92 dBm
     - +8.01 dBm

The core fit therefore takes its pair on a 2.5 dB grid, which keeps the lower level within 25.5 dB
of the intercept, and steps at 4 ps. Its first level later moved to -17.5 dBm with top at -12.5 dBm,
so that every corner takes -17.5/-12.5 dBm in two levels (doc/notes/bench_time.rst). The chain, whose floor lies near -84 to -90 dBc at 5 ps, keeps
the 5 dB grid and steps at 5 ps. The sweep also showed that 20 ns of settling leaves a part near
-84 dBc in the chain's IM3 bins at tt, under -97 dBc after 30 ns, so two_tone settles for 30 ns at
reltol 1e-5. A single run at ff_hot with the LO 3 dB strong and -15 dBm a tone found reltol 1e-4
no cheaper (224 CPU-s against 220 s) while it moved the 10 MHz bin by 0.10 dB.
