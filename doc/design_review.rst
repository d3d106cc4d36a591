Design review
=============

Every finding of the reviews of the plan, of the first circuit, of the plan for the drawn core and of
the plan for the LO drive is listed here with the case that fails, its severity, the fix that was
built and the test or run that now covers it. A figure from the sign-off names its bench and corner.
Rows R1 to F7 quote the clean-clone sign-off of 45b57f0, on the extracted rf_core and if_amp beside
the schematic bias with the LO tail at 192 units, unless they name another run. Rows G1 to G7 quote
the clean-clone sign-off of 5950861 (runs/signoff_table.md), on the extracted rf_core, if_amp and
bias, each with its parallel fingers merged, with the LO tail at 152 units. A figure from a design
record names its file in runs/ and the make target that wrote it.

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
     - ``make oppoint`` (runs/oppoint.txt) prints lo_source_ma, steering and min_drain_ratio at every
       corner and crossing. ``make lo_tail`` (runs/lo_tail.txt) gives 7.9, 11.3, 11.6, 11.5 and
       11.6 dB at 50, 75, 100, 125 and 150 percent of the 9 mA LO tail, so the default sits on the
       plateau.
   * - R2
     - The gain budget assumed an ideal transformer. With k = 0.8, the common-mode path of the source
       coil and the leak through C_lo into R_L, the gain fell to about 6 dB at ff_hot.
     - serious
     - Budget rebuilt term by term, L-match C_m at rf_in, transimpedance of 500 ohm, a 9 dB floor on
       the schematic at every corner.
     - ``make oppoint`` prints rf_ms, steering and zt_ohm beside cg_db. conversion_gain at the four
       corners of the sign-off holds the floor, 9.6 dB at ff_hot on the extracted core being the
       lowest.
   * - R3
     - The drains sit above the OTA outputs, so I_fb flows through R_in and R_F into the OTA output
       stage. A loop bench without that current judges the wrong operating point.
     - serious
     - I_fb in the headroom table and the OTA budget. ota_loop uses mixer_core biased with the LO off
       as its drain source.
     - chain and ota_loop print V_d, the OTA input common mode, I(R_F) and the output-device currents
       at every corner. ota_phase_margin_dm and ota_phase_margin_cm at the slow corners, and
       ota_loop at all four corners in the sign-off, with the extracted core as the drain source.
   * - R4
     - A starved LO tail lowers the fundamental and IM3 together, so a fault planted there cannot
       fail the model's IIP3 row.
     - serious
     - The model's fault moves the third-order term through a slip in the bias cell's core-tail
       mirror leg (see D4). Each planted fault is shown to flip its row before it is committed.
     - Four finger counts of the core-tail leg were tried at ss_cold on the floor-bound fit, and
       none kept both slope checks in band. The model's fault is now the R_F slip of E2
       (rf_decimal_slip), which moves the IF term of the model's IIP3. The bias start-up fault is a
       [[fault]] of the sign-off.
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
       fails. The copy with the LO tail halved (``make lo_halved``, runs/lo_halved.txt) gives slopes
       of 2.98 to 3.06 and 1.00 and +4.6 dBm, so it fails neither the slope nor the row. This case is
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
     - 40 CPU-minutes in all, about 50 ns of settling, shown by a longer comparison run. The
       extracted core and two_tone's tighter tolerance took the sign-off well past 40 CPU-minutes,
       so the budget that now holds is CI's 30 minutes of wall time on eight cores.
     - doc/timing.rst (``make timing``): both sign-offs took 153.6 CPU-minutes and 24.2 minutes
       of wall time with eight workers, two_tone at reltol 1e-5 being most of it (about 525 CPU-s a
       run at tt). ``make settle`` (runs/settle.txt) gives the same cg_db to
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
       (doc/notes/gm_boost_loss.rst) the worst of the band is -11.1 dB at ss_hot on the extracted
       core, so the stretch row is met.
   * - R11
     - The bias spread takes the OTA input tail and the resistor-loaded drains near triode at the
       crossings and at the top ib_sel code, and the phase margin can be lowest at ff_hot.
     - minor
     - Worst cases in the headroom table, ota_loop run at every corner.
     - ``make crossings`` (runs/crossings.txt) runs chain, two_tone, if_band, ota_loop, bias_start and
       lo_headroom at seven crossings (see C4). Every row holds there except supply power, which the
       specification bounds at tt only (32.6 mW at ss hot with low resistance). The phase margins
       stay above 73 degrees, and ``make oppoint`` keeps every tail sink, the CMFB tail included, at
       least 55 mV above V_dsat at every corner, crossing and code-11 point. ``make passives``
       (runs/passives.txt) runs the chain at ss_cold and ff_hot with the T1 and coil inductances 10
       percent low and high and with a Q of 6, and the gain stays between 8.5 and 12.6 dB.
   * - S1
     - The model's one cubic term, fitted on mixer_core alone, leaves out the IF amplifier, so the
       model's IIP3 row can pass at a corner where the chain fails.
     - serious
     - The model's a3 is to be fitted at every corner from a two-tone run of the whole mixer_top,
       read at if_p and if_n with the IF load, on the worse IM3 side.
     - not yet for the model: the rule stands in its pending rows. two_tone runs the whole
       mixer_top with the IF load, reports the worse side, and runs at every corner of the sign-off
       through the project row iip3_chain_corners: +6.54 dBm at ss_cold on the extracted cells
       (runs/signoff_table.md).
   * - S2
     - With the plan's 0.6 V drop in R_L, the LO buffer drains fall to 0.75 V at ff_hot with 1.71 V
       and to 0.61 V with ib_sel = 11, where no row looks.
     - serious
     - R_L is 130 ohm, a nominal drop of 0.58 V at tt with the 9 mA LO tail. Rows at 1.71 V,
       ib_sel = 11, ss_hot and ff_hot hold the drain average to 0.9 V and the gain to 6 dB
       (doc/notes/lo_drain_code11.rst).
     - lo_drain_headroom (every corner) and lo_drain_headroom_code11 through the lo_headroom bench,
       and conversion_gain_code11, in the sign-off: 0.93 V at ss_hot with 1.71 V and code 11, and
       8.9 dB at ff_hot there.
   * - S3
     - At -20 dBm a tone, the two-tone peak current is 1.07 mA against 1.65 mA of core tail at
       ss_cold, 1.5 times and not 2.5.
     - serious
     - two_tone used -30 and -25 dBm a tone, a peak of 0.6 mA. That pair read IM3 on the
       transient's floor (E1), and the levels now follow each run's intercept, with the upper level
       at most 18 dB under it, where two tones compress each fundamental by 0.4 dB.
     - Both slopes of both sides are printed at every point of the sign-off, and the fundamental
       slope stays within 1 +/- 0.1 at every point, which bounds the compression that the peak
       current causes (E2).

Review of the first circuit
---------------------------

The landed first circuit was run at its four corners and at crossings of the specification's ranges
that the locked table does not name. Attempts and their figures are kept in runs/margin.txt
(``make margin``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - M1/M2 ran at 63 mV of overdrive at tt and in weak inversion at the lowest-current crossing.
       IIP3 was +1.2 dBm at ss_cold and fell to +1.0 dBm there with the LO 3 dB strong.
     - serious
     - Beta multiplier on an n-diffusion resistor in moderate inversion, M1/M2 cut from 100 to
       40 um, LO tail raised to 9 mA for the swing that the narrower pair needs, v_g replica at the
       pair's density, R_F 1.73 kohm (doc/notes/pair_weak_inversion.rst). Three recorded attempts
       before the design met the targets.
     - Project rows iip3_margin and iip3_margin_lo_range (+3 dBm with the LO at 0 dBm and 3 dB
       either side) and iip3_chain_corners in the sign-off: +6.54 dBm at ss_cold with the LO at
       0 dBm and +6.38 dBm at ss_cold with the LO 3 dB weak, on the extracted cells
       (runs/signoff_table.md). ``make crossings`` (runs/crossings.txt, extracted cells) gives at least
       +5.13 dBm at the seven crossings (ff, -40 C and high resistance with the LO 3 dB weak), and
       the model +4.84 dBm there. ``make oppoint`` gives a
       pair overdrive of 148 mV at tt and 25 mV at its least, ff, -40 C and high resistance, where
       the pair is in moderate inversion.
   * - C2
     - The beta multiplier's current spanned three times between crossings. At the highest-current
       crossing the LO tail sink was in triode, and the gain with the LO 3 dB weak fell to 6.3 dB.
     - serious
     - v_cm_lo at 0.75 vdd, an LO tail sink of 192 units, the smaller spread of the new reference,
       and R_L cut to 130 ohm so the LO drains keep 0.9 V at ss_hot with code 11
       (doc/notes/tail_sink_headroom.rst, doc/notes/lo_drain_code11.rst).
     - ``make oppoint`` (runs/oppoint.txt): every tail sink at least 55 mV above V_dsat at every
       corner, at 1.71 V with code 11 at the four corners and at the highest-current crossing (the
       LO tail 62 mV and the CMFB tail 55 mV at ss, 85 C, low resistance, code 11). Project row
       conversion_gain_lo_weak in the sign-off: 8.8 dB at ff_hot on the extracted core, and 7.8 dB
       at ff, 85 C and 1.71 V in ``make crossings``.
   * - C3
     - The gain spread from 9.4 dB (ff_hot) to 13.7 dB (ss_hot) with the current spread, and IIP3
       moved opposite to it.
     - minor
     - The n-diffusion reference narrows the core tail to 2.16 to 3.83 mA over the crossings, from
       1.65 to 5.1 mA.
     - conversion_gain and conversion_gain_margin at every corner: 9.6 to 12.8 dB on the extracted
       core. ``make crossings``: 8.8 to 12.6 dB.
   * - C4
     - The crossings run held no two_tone and no skewed corner, so C1 was not seen.
     - serious
     - The crossings run holds two_tone and lo_headroom, and the crossings ff at -40 C with high
       resistance (the lowest current), ss at 85 C with low resistance (the highest), ff at 85 C
       with 1.71 V, and sf and fs at -40 C with high resistance and at 85 C with low resistance, all
       at 1.71 V.
     - ``make crossings`` (runs/crossings.txt, on the schematic): every row holds at every crossing
       except supply power, which is bounded at tt only.

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The model's gain could not be built from its parameters as named, because the steering
       factor and g_fe are device currents that the extracted core does not expose and Z_T could
       count the drain division twice.
     - serious
     - One conversion transconductance g_c at the drain pins, read through R_in as a bench element,
       and Z_T with R_D and C_D as its source.
     - The model bench (benches/model.tcl) reads g_c as the odd-order drain-pin current through
       R_in at 20 MHz against the incident wave, and Z_T as v_if over the same pin current with R_D
       and C_D of mixer_core as the source. At tt the model's gain is 11.81 dB against 11.81 dB on
       transistors, so model_gain_error_db is 0.002 dB (runs/signoff_table.md). The fits
       have known-answer tests (tests/measure.test: cubic, pole) and the model's arithmetic has its
       own (tests/model.test).
   * - D2
     - A model driven by the port voltage reads IIP3 up to 2.2 dB high where S11 is near -10 dB.
     - serious
     - The model's input is the incident wave v_s/2, and g_c and a3 are fitted against it.
     - The model's input in model/mixer_model.sv is v = v_s/2, and benches/model.tcl fits g_c and a3
       against the amplitude of v, sqrt(2 x 50 ohm x P). The iip3 row stands beside
       iip3_chain_corners in the sign-off: +8.13 dBm against +8.50 dBm on transistors at tt and
       +6.05 dBm against +6.78 dBm at ss_cold, with a figure at every corner (E1).
   * - D3
     - Device probes inside rf_core are void once the core is extracted, and chain read the pair's
       drain currents, so cg_db and supply_mw would be lost at every corner.
     - serious
     - Decks of the sign-off read only nets, bench-source currents and devices outside the core. The
       budget split, the pair's overdrive and the tail-sink margins moved to ``make oppoint`` on the
       schematic. The LO drain headroom moved to the lo_headroom bench, which instantiates rf_core
       at the top of the deck (doc/notes/inner_net_probes.rst).
     - The sign-off of signoff/mixer.toml on the extracted core (``make record``): every bench
       prints its figures at every corner.
   * - D4
     - A v_g replica slip does not change the pair's density, which the tail sink sets, so it
       cannot move the model's IIP3 below 0 dBm without clipping.
     - serious
     - The model's fault is a slip in the bias cell's core-tail mirror leg.
     - The core-tail slips of MCORE0 (8, 18, 48 and 82 fingers for 28) left the core's IM3 slope
       outside 3 +/- 0.3 on the old fit at -30 and -25 dBm, and with the fit at -20 and -15 dBm the
       slip to 8 fingers moved the model's IIP3 by only 0.7 dB, because a code-10 core tail keeps
       MCORE2's 12 fingers. The model's fault is the R_F slip of E2 instead (rf_decimal_slip).
   * - D5
     - The C_lo layout fault patches layout/rf_core.tcl, but the GDS is built, so without a build
       step LVS would judge the old layout.
     - serious
     - The fault's build is ``make layout``.
     - [[fault]] clo_wrong_source of signoff/rf_core.toml, caught by lvs in every sign-off run.
   * - D6
     - M1/M2 share only their gate, so their common-centroid row cannot share diffusion. The model
       fixes compression at IIP3 - 9.6 dB. core_leak's references must be currents into the core's
       own mirrors. Capacitance-only extraction has no substrate path. The model bench adds CPU
       time. A MIM unit with MF and no m is not multiplied in LVS.
     - minor
     - M1/M2 are an ABBA row of separate diffusion islands with end dummies and a guard ring, and
       M3/M4 share their source. core_leak feeds i_core and i_lo as currents. Every capacitor of
       the core is drawn as units of at most 30 um, and the schematic gives the same units with MF,
       which xschem writes as m. Extracted isolation is marked as capacitance-only. LO range and
       compression come from transistor records (make lo_power, make compression), and the model
       serves the fine-grid record of output and IM3 against input power (make model_sweep).
     - lvs of signoff/rf_core.toml matches uniquely (39 devices and 20 nets in netgen's
       compare, 14 ports) and drc passes both decks.
       core_lo_rf_isolation at every corner: 71.7 dB (ss_hot) to 76.4 dB on the extracted core
       (runs/signoff_table_rf_core.md). The CPU and wall time of every configuration are kept
       from the clean-clone run in runs/signoff_time.txt, and doc/timing.rst holds its per-bench
       figures.

Review of the drawn core, the model and the plan beyond it
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - The two-tone fits read IM3 12 to 14 dB above the transient's floor at -30 dBm a tone, so the
       slope could be off by 0.4. The model's core fit gave no figure at ss_cold (2.61) and ff_hot
       (3.63).
     - serious
     - Levels follow each run's own intercept (measure::two_tone_levels), so the lower level's IM3
       lies 46 to 56 dB under its fundamental, at least 28 dB above the floor of a 5 ps step
       (doc/notes/model_core_floor.rst).
     - ``make im3_sweep`` (runs/im3_sweep.txt) records the odd and even bins from -35 to -10 dBm.
       spec:iip3 at the four corners of the sign-off (.ci/run on a clean clone,
       runs/signoff_table.md): +8.06 dBm at tt, +6.01 at ss_cold, +6.86 at ss_hot and +9.23 at
       ff_hot from the model, and the chain's two-tone from +6.38 dBm (ss_cold, LO weak) to
       +10.06 dBm (ff_hot, LO strong).
   * - E2
     - Fixed tones at -20 and -15 dBm withhold the figure of a block near 0 dBm, whose fundamental
       slope reads 0.89, so the model's fault could only crash.
     - serious
     - The pair sits on a 5 dB grid through -15 dBm with its upper level at most 18 dB under the
       intercept, chosen from the first level and checked again against the measured intercept.
     - Known-answer tests at intercepts of -5, 0, +5 and +15 dBm with a floor term and a fifth-order
       term, the worse side in both orders, and garbled, missing and failed runs
       (tests/measure.test, two_tone_levels-*). The [[fault]] rf_decimal_slip (R_F ten times too
       long) fails iip3_model_tt in the same sign-off at -2.51 dBm, and on a patched copy at tt its
       fit held the core's IM3 slopes at 3.04 and 3.08, the amplifier's at 3.01 and the model's at
       2.99.
   * - E3
     - CI could not be bought back from the step alone, and the last runs took 29 and 37.6
       minutes before the model's fault added its reruns.
     - serious
     - The sign-flipped runs stay. The levels follow the intercept, and the step and settling
       were chosen from the sweep (two_tone at 5 ps with its lower level at 4 ps below +8 dBm, the
       core fit at 4 ps). The model's fault names a one-corner row, so it reruns the model bench
       once. No row left CI. The budget itself was met by F1.
     - runs/signoff_time.txt and doc/timing.rst: .ci/run took 4.8 minutes on a clean clone and the
       mixer sign-off 19.9 CPU-minutes (F1).
   * - E4
     - The model's pole was the IF amplifier's alone, 316 MHz at tt, while the transistors' gain
       falls 2.3 to 4.4 dB from 5 to 80 MHz IF, so the model read 2 to 4 dB high at 80 MHz.
     - serious
     - g_c is read at RF offsets with the LO fixed (benches/model_band.sp), and the model's pole
       comes from g_c(f) and Z_T(f) together, normalised to g_c at 20 MHz
       (doc/notes/model_pole.rst).
     - The goals model_band_error_5mhz_db to model_band_error_80mhz_db hold the model's gain at
       if_band's five tones within 1 dB of the transistors' at tt: 0.08, 0.00, 0.14, 0.16 and
       0.08 dB at 5, 20, 40, 60 and 80 MHz in the sign-off. The model's bandwidth is 66.6 MHz at
       ss_cold and 63.3 MHz at ss_hot against 69.6 and 65.1 MHz from if_band
       (doc/datasheet.rst).
   * - E5
     - Power-down clamps of the IF outputs to vss would draw 0.66 mA a side.
     - serious
     - No clamp. With the OTA off the outputs rest at vdd through R_F, R_in and R_D, and the
       start-up's pull-up has its gate switched by pd rather than its output clamped.
     - pd_supply_current at every corner from a transient with the LO running: 0.098 uA at tt and
       0.459 uA at ff_hot, the worst, in the clean-clone sign-off (runs/signoff_table.md).
   * - E6
     - Drawing if_amp and bias voids rows that read their inner devices and nets, and circuit
       faults that patch the bias schematic would no longer reach an extracted cell.
     - serious
     - if_amp has ports for its OTA outputs, its feedback ends and its CMFB control, joined at
       mixer_top. chain and ota_loop read only ports and bench sources, and the device prints moved to
       benches/oppoint.sp (make oppoint, schematic). rf_decimal_slip patches spice/if_feedback.spice and
       layout/if_amp.tcl alike and builds with make extracted. The bias cell is not drawn yet, so its
       port for the start-up current is not built.
     - Every row of signoff/mixer.toml runs on the extracted rf_core and if_amp in the clean-clone
       sign-off. rf_decimal_slip fails iip3_model_tt there at -2.51 dBm; startup_wrong_branch and
       divider_left_on fail theirs in the same run, and clo_wrong_source fails lvs in
       signoff/rf_core.toml.
   * - E7
     - v_cm_lo is the slowest node on wake-up, the plan gave two CPU budgets, if_amp's own
       configuration needs bench sources for its bias, and a code-10 core tail keeps MCORE2's 12
       fingers, so no MCORE0 slip goes below 30 percent.
     - minor
     - One budget (F3). pd_wake watches v_cm_lo with the other outputs. amp_loop drives i_ota,
       v_cm_if and the drains' feed from bench sources at each corner's values. The model's fault
       moved from the core-tail leg to R_F.
     - pd_wake: v_cm_lo is the last node within 1 % after every release at every corner, 5.27 us at
       ss_hot the longest. signoff/if_amp.toml ends in SIGNOFF PASS (runs/signoff_table_if_amp.md).

Review of the signed-off chain and of the plan for power-down and the drawn IF amplifier
----------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - CI took 31.2 and 32.4 minutes against 30. The rows took 21.5 minutes on eight cores and the
       faults 8.4 more, almost all of it the R_F slip's model rerun at ss_cold on one core.
     - serious
     - The R_F slip names the one-corner row iip3_model_tt, where the model bench is shortest. The
       chain simulates the extractions of rf_core and if_amp with their parallel fingers merged,
       about 50 devices a cell in place of some 370, and the benches' steps and settling were
       trimmed where runs showed the figures hold (doc/notes/bench_time.rst).
     - runs/signoff_time.txt and doc/timing.rst: .ci/run took 4.8 minutes on a clean clone with an
       empty HOME, the mixer sign-off 19.9 CPU-minutes and 3.7 wall minutes with its three faults,
       against 136.3 CPU-minutes and 28.9 wall minutes for the landed tree on the same machine.
   * - F2
     - mixer_model.sv spent 118 of its 177 lines parsing a parameter file.
     - minor
     - Its parameters are module parameters set at elaboration (iverilog -P), and model/model.tcl
       reads and checks the parameter file.
     - tests/model.test, with the bad-file cases failing before any image is built; the model bench
       at every corner in the sign-off.
   * - F3
     - Three CPU budgets disagreed, and a machine may have two cores against CI's 120-minute limit.
     - serious
     - One budget: 30 minutes on eight cores and at most 175 CPU-minutes for all sign-offs, scaled
       to this machine by the landed tree's run (136.3 against 163, so about 149). Power-down current
       and isolation come from one deck and the releases from another.
     - runs/signoff_time.txt: 21.7 CPU-minutes for the three sign-offs together. doc/timing.rst
       lists every bench.
   * - F4
     - Without switches at the bias outputs the mirror lines discharge through their own diodes in
       weak inversion, and the tails still carry 1.5 to 2.5 uA 10 us after pd rises.
     - serious
     - NMOS switches pull i_core, i_lo, i_ota, v_g and v_cm_lo to vss in power-down, each with its
       on-resistance beside it in xschem/bias.sch.
     - pd_supply_current_tt and pd_supply_current from pd_current, which enters power-down at 20 ns
       and averages from 150 to 250 ns. The planted divider_left_on (the v_cm_lo divider's top switch
       left on) fails pd_supply_current_tt at 19.27 uA in the clean-clone sign-off.
   * - F5
     - The wake-up row watched only the bias outputs, while the IF amplifier's outputs and inputs
       rest at vdd in power-down and v_cm_if would rest at 0 V, so each release would drive the
       output common mode across the rail.
     - serious
     - v_cm_if rests at vdd in power-down: its divider opens at its foot and a switch holds it at vdd
       (doc/notes/pd_cm_if_rest.rst). pd_wake also watches the drains and the IF output common mode.
     - pd_wake at every corner: 3.38 to 5.27 us against 10 us, current ratio 1.000 after each of
       three releases. At ss_hot the lowest IF output common mode after a release was 0.872 V with
       v_cm_if at vdd against 0.701 V with it at 0 V (signoff sim of pd_wake on a copy, recorded in
       the note).
   * - F6
     - The list of probes that drawing voids was incomplete, amp_loop's neighbours must take each
       corner's values, and the divider switches' on-resistance lowers v_cm_lo against 63.9 mV of
       LO tail margin at ss_hot, 1.71 V and code 11.
     - minor
     - The probes listed moved to ports, bench sources or make oppoint. amp_loop keys its bench
       values on the corner's name, from a design run named in benches/amp_loop.tcl. The resistor
       copies in core_fit.spice and model_if.sp follow the move to drawn widths.
     - At the highest-current crossing with 1.71 V and code 11 the LO tail sink's margin fell from
       63.88 to 62.26 mV with the power-down switches (signoff sim of oppoint, schematic, on the tree
       before and after), above the 50 mV rule. ota_loop and amp_loop at every corner.
   * - F7
     - The IM3 sweep ran 64 of its 176 runs, and the R_F slip's patch claimed some 20 dB more IF
       gain where its run showed 13.4 dB.
     - minor
     - The sweep stops at the runs that decided the level method, and its record says which runs
       stand and why the rest are not run. The patch states what its run at tt shows.
     - runs/im3_sweep.txt and doc/notes/im3_sweep.rst; tests/faults/rf_decimal_slip.patch (model
       gain 25.9 dB in place of 11.8 dB, IIP3 -2.5 dBm in place of +8.1 dBm).
   * - G1
     - One CML stage driving both cores of the quadrature pair couples their RF through the shared
       drains and C_lo, an image rejection near 10 dB.
     - serious
     - The plan gives each core an output pair of its own with its own tail, R_L and C_lo behind one
       input stage. The quadrature pair is not built yet (signoff/pending, quadrature_pair).
     - None yet. The coupling row and the image-rejection rows come with the pair.
   * - G2
     - A 20 mW chain leaves the LO buffer about 5.1 mA, which needs eta of at least 0.75 at every
       corner, and the plan's buffer reaches about 0.74 at tt.
     - serious
     - make oppoint prints eta at every corner, crossing and code-11 point with the drawn LO-path
       capacitance in place. Four attempts are recorded (doc/notes/lo_drive_attempt_1.rst to
       lo_drive_attempt_4.rst). A narrower pair lowered eta, because the 0.45 V drive does not switch
       the pair fully, so the pair was widened to 250 um a side. The core-tail trade kept the chain's
       rows but took the model's IIP3 at ss_cold to +3.05 dBm against the +5 dBm stretch row, and the
       intercept at ss_cold follows the LO tail current. The LO tail sink was set at 152 units
       (7.3 mA at tt), R_L at 164 ohm. supply_power_budget stays in signoff/pending.
     - supply_power_budget: 23.88 mW at tt against 20 mW, missed and listed (chain, tt); the goal
       prints 16 mW. iip3_plus5: +5.08 dBm at ss_cold (model). iip3_chain_corners: +5.60 dBm at
       ss_cold. Supply power fell from 27.2 mW. eta in runs/oppoint.txt (make oppoint). Every IIP3
       figure within 0.07 dB at a finer step (doc/notes/lo_drive_iip3_step.rst).
   * - G3
     - The hybrid at the MIM's low corner, with the cores' reflections returned from the isolated
       port's low termination, can take image rejection to about 22 dB.
     - serious
     - The hybrid is to be estimated with the cores' input impedance and the termination at its
       resistor corners before it is built. Not built yet (quadrature_pair).
     - None yet.
   * - G4
     - The pair's rows add some 64 transients of a chain with twice the devices, 88 with a slip.
     - serious as found, minor now
     - doc/timing.rst keeps every sign-off's time with the landed tree's on the same machine and their
       ratio. One pair transient is to be timed before the pair's configuration is written. Not built
       yet (quadrature_pair).
     - runs/signoff_time.txt: the four sign-offs took 40.9 CPU-minutes against 31.1 for the landed
       tree 457687a on the same machine (ratio 1.32), and .ci/run 9.7 minutes on eight cores.
   * - G5
     - Mirroring core_q about the buffer's axis inverts Q, so I + jQ passes the image.
     - serious
     - core_q takes its LO from the opposite outputs and exchanges d_p and d_n, and the image-rejection
       measurement prints no figure unless the wanted tone leads by 10 dB. Not built yet
       (quadrature_pair).
     - None yet.
   * - G6
     - A 0.6 V drop across R_L at tt grows by up to 1.32 times at the code-11 row's worst point.
     - minor
     - The headroom rule is the two rows lo_drain_headroom and lo_drain_headroom_code11, which every LO
       drive attempt held. R_L was raised with the lower tail at the landed drop.
     - lo_drain_headroom: 1.005 V at ss_hot. lo_drain_headroom_code11: 0.907 V at ss_hot, 1.71 V,
       ib_sel = 11, against 0.9 V.
   * - G7
     - Records named a machine's folder, the schematic's power-down isolation was printed beyond the
       simulator's floor, and every chain row read "met on the schematic" while the bias cell had no
       layout.
     - minor
     - doc/timing.rst, runs/model_sweep.txt and the records of make noise and make modes name the
       commit and the run. The lo_leak and pd_current posts report an isolation whose leak lies under
       ngspice's voltage floor (1 uV, 110 dB at 0 dBm of LO) as a bound at the floor, and the
       schematic table lists those bounds. The bias cell is drawn (layout/bias.tcl) and extracted in
       the chain.
     - runs/signoff_table.md lists rf_core, if_amp and bias as extracted, with no row met on the
       schematic. runs/schematic_table.md (make schematic_table) prints the bounds. tests/timing.test
       and the posts' tests.
