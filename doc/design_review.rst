Design review
=============

Every finding of the plan's design review and of the second review of the plan is listed here with the
case that fails, its severity, the fix that was built and the test or run that now covers it. Figures
are from the schematic netlists. A figure from the sign-off names its bench and corner, and one from a
design record names its file in runs/ and the make target that wrote it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - An LO buffer carrying the same 3 mA as the core cannot commutate it. Its fundamental per side
       is at most (2/pi) 3 mA, less the share lost in R_L, so steering stays near 0.4.
     - serious
     - LO tail at twice the core tail, tail ratio kept at every ib_sel code, and the rule that the
       fundamental delivered into each source is at least 1.25 (2/pi) I_T.
     - chain prints lo_source_ma, steering and min_drain_ratio at every corner in the sign-off.
       ``make lo_tail`` (runs/lo_tail.txt) gives 6.3, 10.9, 12.4, 12.6 and 12.5 dB at 50, 75, 100,
       125 and 150 percent of the LO tail, so the default sits on the plateau, 0.1 dB below its top.
   * - R2
     - The gain budget assumed an ideal transformer. With k = 0.8, the common-mode path of the source
       coil and the leak through C_lo into R_L, the gain fell to about 6 dB at ff_hot.
     - serious
     - Budget rebuilt term by term, L-match C_m at rf_in, transimpedance of 500 ohm, a 9 dB floor on
       the schematic at every corner.
     - chain prints rf_ms, steering and zt_ohm beside cg_db. conversion_gain at the four corners of
       the sign-off holds the floor, 9.4 dB at ff_hot being the lowest (see the README's table).
   * - R3
     - The drains sit above the OTA outputs, so I_fb flows through R_in and R_F into the OTA output
       stage. A loop bench without that current judges the wrong operating point.
     - serious
     - I_fb in the headroom table and the OTA budget. ota_loop uses mixer_core biased with the LO off
       as its drain source.
     - chain and ota_loop print V_d, the OTA input common mode, I(R_F) and the output-device currents
       at every corner. ota_phase_margin_dm and ota_phase_margin_cm at the slow corners, and
       ota_loop at all four corners in the sign-off.
   * - R4
     - A starved LO tail lowers the fundamental and IM3 together, so a fault planted there cannot
       fail the model's IIP3 row.
     - serious
     - The model's fault moves the third-order term through the v_g replica ratio. Each planted fault
       is shown to flip its row before it is committed.
     - not yet: the model and its fault are not built (signoff/pending: model, fault_vg_replica). The
       bias start-up fault is a [[fault]] of the sign-off.
   * - R5
     - bias_startup could pass with both runs off, a reference from the zero state against a ramp
       stuck in it.
     - serious
     - The reference run is forced on with .ic, and no ratio is printed unless the forced current is
       100 times that of the zero state and the start-up device has released.
     - bias_start at four corners with three ramps. The [[fault]] startup_wrong_branch (a patch of a
       copy of the bias cell) must fail bias_startup in every sign-off run.
   * - R6
     - The IM3 bins also hold even-order products, and a single level near the steering limit can
       read off the 3:1 slope.
     - serious
     - Two levels with slope checks, even-order products cancelled by a sign-flipped run.
     - two_tone prints im3_slope and fund_slope for both sides and withholds iip3_dbm when a slope
       fails. The copy with the LO tail halved (``make lo_halved``, runs/lo_halved.txt) still gives
       slopes of 2.96 and 1.01 and +1.0 dBm, so it fails neither the slope nor the row. This case is
       a listed miss in signoff/pending (lo_halved_case).
   * - R7
     - The highest IF tone can lie inside the band at ff_hot, leaving nothing to interpolate.
     - serious
     - Interpolation only between tones that bracket the -3 dB point, otherwise 80 MHz as a lower
       bound.
     - tests/measure.test, cases bandwidth-1.1 to 1.8: a 60 MHz pole, a 300 MHz pole (lower bound)
       and a missing tone.
   * - R8
     - The CPU budget did not close, and the settling time was far longer than needed.
     - minor
     - 40 CPU-minutes in all, about 50 ns of settling, shown by a longer comparison run.
     - doc/timing.rst (``make timing``). ``make settle`` (runs/settle.txt) gives the same cg_db to
       0.001 dB with 150 ns of settling.
   * - R9
     - The LO drive level and the isolation reference were ambiguous by 3 dB.
     - minor
     - Each LO source is 0.447 V EMF behind 50 ohm, and isolation is 0 dBm less the f_LO power into
       the 50 ohm at rf_in.
     - tests/measure.test, cases isolation-1.1 to 1.3, with a resistive path of known loss.
   * - R10
     - The port sees a few ohm, so S11 is far from the -8 dB stretch row.
     - minor
     - L-match with C_m. The stretch row is recorded as unmet while it stays so.
     - s11 at every corner in the sign-off. After the front end was reworked for the gm-boost
       (doc/notes/gm_boost_loss.rst) the worst of the band is -10.9 dB at ss_hot, so the stretch row
       is met on the schematic.
   * - R11
     - The bias spread takes the OTA input tail and the resistor-loaded drains near triode at the
       crossings and at the top ib_sel code, and the phase margin can be lowest at ff_hot.
     - minor
     - Worst cases in the headroom table, ota_loop run at every corner.
     - ``make crossings`` (runs/crossings.txt) runs chain, if_band, ota_loop and bias_start at ss
       hot with low resistance and at ff hot with 1.71 V. Every row holds there except supply power,
       which the specification bounds at tt only (32.6 mW at ss hot with low resistance). The gain at ff hot
       with 1.71 V is 8.8 dB, under the plan's 9 dB floor but above the 6 dB limit, and the CMFB tail
       sink keeps only 16 mV above V_dsat at ss hot with low resistance while both margins stay above
       75 degrees. The LO drain and gain rows at 1.71 V, ff_hot and ib_sel = 11 are in the sign-off.
       ``make passives`` (runs/passives.txt) runs the chain at ss_cold and ff_hot with the T1 and
       coil inductances 10 percent low and high and with a Q of 6, and the gain stays between 8.6 and
       13.2 dB.
   * - S1
     - The model's one cubic term, fitted on mixer_core alone, leaves out the IF amplifier, so the
       model's IIP3 row can pass at a corner where the chain fails.
     - serious
     - The model's a3 is to be fitted at every corner from a two-tone run of the whole mixer_top,
       read at if_p and if_n with the IF load, on the worse IM3 side.
     - not yet for the model: the rule stands in its pending rows. two_tone runs the whole
       mixer_top with the IF load, reports the worse side, and runs at every corner of the sign-off
       through the project row iip3_chain_corners (+1.2 dBm at ss_cold, the worst corner).
   * - S2
     - With the plan's 0.6 V drop in R_L, the LO buffer drains fall to 0.75 V at ff_hot with 1.71 V
       and to 0.61 V with ib_sel = 11, where no row looks.
     - serious
     - R_L is 145 ohm, a nominal drop of 0.43 V at tt. Rows at 1.71 V, ff_hot and ib_sel = 11 hold
       the drain average to 0.9 V and the gain to 6 dB.
     - lo_drain_headroom (every corner), lo_drain_headroom_code11 and conversion_gain_code11 in the
       sign-off, which gives 1.11 V average, a 0.94 V trough and 7.8 dB there.
   * - S3
     - At -20 dBm a tone, the two-tone peak current is 1.07 mA against 1.65 mA of core tail at
       ss_cold, 1.5 times and not 2.5.
     - serious
     - two_tone uses -30 and -25 dBm a tone, a peak of 0.6 mA. The model fit is to use the same
       levels.
     - two_tone prints both slopes at every corner of the sign-off, between 2.97 and 3.00 for IM3. The
       model's level rule stands in its pending rows.
