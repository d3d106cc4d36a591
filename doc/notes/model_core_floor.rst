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
