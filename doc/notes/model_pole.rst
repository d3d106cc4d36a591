Conversion pole of the model
============================

The model's pole was the IF amplifier's alone, the -3 dB point of its transimpedance from the pin
current (316 MHz at tt, 253 MHz at ss_hot). The transistors' conversion gain (if_band, five -40 dBm
tones at LO + 5 to 80 MHz, LO fixed at 2.400 GHz) falls 2.35 dB from 5 to 80 MHz at tt and 4.4 dB at
ss_hot, so the model read 2 to 4 dB high at 80 MHz.

Two terms were missing, both read at tt on the extracted core:

- g_c falls across the band. With the LO fixed, the tones run from 2.42 to 2.48 GHz and the front end's
  selectivity takes 0.93 dB from g_c between 20 and 80 MHz (0.18 dB at 40 MHz, 0.51 dB at 60 MHz).
- The drain current divides differently. The core fit reads g_c through R_in into a held virtual
  ground, while the amplifier's input holds its virtual ground less well as its loop gain falls
  with frequency, so less of the drain current reaches R_in in the chain at 80 MHz. Referred to its
  own pin current the amplifier's transimpedance rises 0.18 dB from 20 to 80 MHz, but referred to the
  pin current that the core fit reads it falls 1.25 dB.

Together they take 2.18 dB from 20 to 80 MHz against 2.25 dB in if_band.

Fix
---

benches/model_band.sp runs rf_core with the passives and the bias cell as model_core does, with the
same R_in into a held virtual ground, and four -40 dBm tones at LO + 20, 40, 60 and 80 MHz in one
transient. The 5 MHz tone is left out because its period would set a 200 ns window, which cost 294
CPU-s against about 75 s for 50 ns. The settle is 10 ns: the ratios of g_c moved by at most 0.003 dB
between 10 and 20 ns of settling, and by 0.05 dB at 5 ns.

benches/model_if.sp drives a copy of the drain network loaded as model_core loads it (R_D, C_D and
R_in into a held virtual ground) with the same ac current as the amplifier, and refers the
amplifier's transimpedance Z_T to that copy's pin current. The response that the model must carry is::

    H(f) = |Z_T(f)| g_c(f) / g_c(20 MHz)

normalised to g_c at the core fit's own tone, so the front end's roll-off to 20 MHz is not counted
twice. measure::pole_fit fits one pole to it by least squares. Where that misses a tone by more than
0.2 dB, or the response is already past its first pole at 20 MHz, measure::pole_pair_fit fits two
real poles, which are kept where they fit better, and the model carries the second as f_p2. A response flatter than two real poles takes
the best double pole. Where one pole fits, f_p2 is written as 1e12, which the model passes as a
plain gain.

Results
-------

The model bench now prints the model's gain at if_band's five tones from one model run at -40 dBm a
tone, and its -3 dB point by measure::bandwidth, as if_band does. Gains in dB and bandwidth in MHz,
from the model bench and from if_band on the extracted core at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Poles
     - Misfit
     - 5 MHz
     - 20 MHz
     - 40 MHz
     - 60 MHz
     - 80 MHz
     - bw_mhz
   * - tt
     - model
     - 93.9 MHz
     - 0.10 dB
     - 11.98
     - 11.80
     - 11.26
     - 10.50
     - 9.62
     - 80, a lower bound
   * - tt
     - if_band
     -
     -
     - 11.94
     - 11.84
     - 11.44
     - 10.69
     - 9.59
     - 80, a lower bound
   * - ss_cold
     - model
     - 66.2 MHz
     - 0.16 dB
     - 13.12
     - 12.76
     - 11.79
     - 10.54
     - 9.23
     - 66.4
   * - ss_cold
     - if_band
     -
     -
     - 12.95
     - 12.72
     - 11.96
     - 10.70
     - 9.09
     - 69.4
   * - ss_hot
     - model
     - 98.5 MHz, twice
     - 0.08 dB
     - 13.03
     - 12.70
     - 11.73
     - 10.31
     - 8.66
     - 63.4
   * - ss_hot
     - if_band
     -
     -
     - 13.01
     - 12.75
     - 11.89
     - 10.47
     - 8.65
     - 65.0
   * - ff_hot
     - model
     - 149.8 MHz
     - 0.07 dB
     - 9.64
     - 9.57
     - 9.34
     - 9.00
     - 8.55
     - 80, a lower bound
   * - ff_hot
     - if_band
     -
     -
     - 9.64
     - 9.63
     - 9.49
     - 9.14
     - 8.53
     - 80, a lower bound

The model lies within 0.19 dB of the transistors at every tone and corner, where the IF amplifier's
pole alone left it 2.1 dB high at 80 MHz at tt. At 5 MHz, a tone that the fit does not see, the two
agree within 0.17 dB. The goals model_band_error_5mhz_db to model_band_error_80mhz_db of
signoff/mixer.toml hold each tone within 1 dB at tt.
