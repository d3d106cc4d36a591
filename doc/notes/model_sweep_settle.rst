Model settle time with a double pole
====================================

make model_sweep withheld the model's extrapolated lower-side IIP3 at ss_hot. Below -41 dBm a tone
the IM3 at 10 MHz bent away from slope 3 and settled at about -106 dBc of its fundamental, so the
fit over the points at or below -30 dBm read a slope of 2.68. The upper side (IM3 at 40 MHz) bent
less, to 2.77. The other corners swept cleanly.

Cause
-----

The residue sat at a fixed distance under the fundamental, so it was linear in the tones and not a
floor of the output's precision. At ss_hot the pole fit gives two equal poles (98.4 MHz twice), while
the other corners carry one. model::Settle opened the window after twelve time constants of the
lower pole, rounded up to whole 10 ns, which leaves e^-12 (6e-6) of a lone pole's step. Two equal
poles leave (1 + t/tau) e^(-t/tau), 13 times as much at the same time, and at ss_hot twelve time
constants came to 19.4 ns, so the window opened at 20 ns. The decaying start-up of both poles falls
into every bin of the window, most into the bins nearest DC, which is why the 10 MHz side read worse.

Runs of the ss_hot parameters alone (IM3 of the lower side, dBV):

.. list-table::
   :header-rows: 1

   * - Settle
     - -50 dBm
     - -45 dBm
     - -40 dBm
   * - 20 ns
     - -153.34
     - -143.49
     - -130.36
   * - 30 ns
     - -161.10
     - -146.09
     - -131.09
   * - 60 ns
     - -161.09
     - -146.09
     - -131.09

At 30 ns the points lie 15 dB apart per 5 dB, and 60 ns changes them by 0.01 dB. Output precision,
time step and the DFT window were not the cause: the same window and step hold at the other corners,
and the residue moved with the settle time alone.

Fix
---

model::Settle now takes the step response of the two poles in cascade and opens the window where it
is within e^-12 of its end, rounded up to whole 10 ns and never under 20 ns. A lone pole still takes
twelve time constants, so tt, ss_cold and ff_hot keep their settle times. Two equal poles take about
15.2, and ss_hot now settles for 30 ns. The model bench uses the same rule, so its ss_hot figure
moved from +6.863 to +6.896 dBm.

make model_sweep (runs/model_sweep.txt) was rerun on the parameters and two_tone tables of a signoff
sim run of the model and two_tone benches on the netlists of signoff/mixer.toml (extracted rf_core
and if_amp, schematic bias). At ss_hot the lower side now reads +6.897 dBm with slopes 0.9998 and
3.0002, and the upper side +7.137 dBm with 2.9985.
