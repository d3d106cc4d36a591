Settling of the model's IF fit
==============================

The model bench took b3 from a two-tone run of the IF amplifier at two fixed drive currents, 60 and
106.7 uA a tone at 20 and 30 MHz, after 50 ns of settling. With R_F ten times too long in
spice/if_feedback.spice (l=94.2 in place of 9.42), the same currents put the output 14 dB higher at
tt (the transimpedance from the drive rose from 0.99 to 5.1 kohm at 20 MHz), so the fit no longer saw
the amplifier at the swing of the chain. At a fifth of those currents the IM3
bin at 10 MHz grew with a slope of 1.17 at tt, a part linear in the drive about 54 dB under the
fundamental.

Runs of benches/model_if.sp at tt with the slip, IM3 at 10 MHz, odd part of the sign-flipped pair:

.. list-table::
   :header-rows: 1

   * - Settle
     - 12 uA a tone
     - 21.3 uA a tone
     - IM3 slope
   * - 50 ns
     - -78.49 dBV
     - -72.63 dBV
     - 1.17
   * - 300 ns
     - -101.68 dBV
     - -86.66 dBV
     - 3.00

Moving the window's start through the 300 ns run, the 10 MHz bin approaches its final value as a
single exponential of 9.8 ns, falling 8.85 dB every 10 ns down to the numerical noise near -220 dBV
at 250 ns. Nothing slower is left, so the choke that holds the drain pins (1 H, whose own time
constant is milliseconds but whose start-up current is constant across the window) plays no part.
The slow pole belongs to the loop. With the feedback resistors ten times longer, the loop gain falls
by about the same factor, the amplifier's input stops holding the drain pins near a virtual ground
above a few MHz, and the transimpedance from the drive current has its -3 dB point at 15.9 MHz in
place of 89.7 MHz. The fixed 50 ns settle was five of those time constants.

Fix: benches/model.tcl now runs benches/model_if.sp once for its ac sweep and then one level at a
time.

- The drive follows the measured gain. The fit's levels are output levels of the linear part, in
  dB against 1 V peak a tone, and each tone's current is that level over the drive-referred
  transimpedance at 20 MHz from the ac run. The levels follow the amplifier's own output intercept
  through measure::two_tone_levels (the upper level at most 18 dB under it, the lower 5 dB below),
  with the top at -15 dBV. The chain's output at the core fit's levels lies from -17 to -8 dBV a
  tone across the corners, but a top of -10 dBV gave IM3 slopes of 3.25 and 3.27 at ss_cold, where
  the amplifier's fifth-order term already shows, against 3.07 and 3.08 at -15 dBV.
- The settle time is twenty time constants of the drive-referred -3 dB point, at least 50 ns: 50 ns
  on the design at every corner, and from 170 ns (ff_hot) to 270 ns (ss_hot) with the slip.
- Each level runs two windows of 100 ns and takes its bins from the later one. Every bin of the
  earlier window must agree with the later one within 1 % of the larger IM3 bin, or the bench
  fails, so the settling is shown by each run rather than assumed. The largest change is printed as
  if_settle_change: at most 3.2e-5 on the design and 8.7e-6 with the slip. Twelve time constants
  left changes of up to 4.2e-3 with the slip.

With the slip the fit runs at -20 and -15 dBV at every corner, with IM3 slopes from 3.01 to 3.02 and
fundamental slopes from 0.995 to 0.998. The model's IIP3 falls to -2.0 dBm at tt, -4.4 dBm at
ss_cold, -3.0 dBm at ss_hot and +0.9 dBm at ff_hot, against +8.2, +6.2, +7.0 and +9.3 dBm on the
design.
