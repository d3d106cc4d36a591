# aalder-mix

aalder-mix is a 2.4 GHz down-conversion mixer for the receive path of a low-IF radio on SKY130. It is a
transformer-coupled, gm-boosted, source-pumped NMOS transconductance mixer in single-balanced form. RF
drives the common gates of the pair M1/M2, the differential LO drives the two sources, and an antiphase
1:2 transformer T1 feeds the inverted RF into the centre tap of the source coil. A CML LO buffer with
resistor loads drives the sources, a fully differential two-stage Miller OTA with continuous-time CMFB
amplifies the IF, and a beta-multiplier bias with start-up feeds every block. A static pin pd powers
the whole chain down. It runs from 1.71 to 1.89 V over -40 to 85 C, for RF from 2.40 to 2.48 GHz. The
mixer core with the LO buffer (rf_core), the OTA with its feedback network (if_amp) and the bias cell
are drawn in Magic.

```
  rf_in --+-- C_in ----------> gates of M1/M2 (v_g from the bias through R_G)
          +-- C_m -----------> vss
          +-- T1 primary ----> vss
                 :  1:2, antiphase, k = 0.8
  tail ------ T1 secondary -- ct --+-- Lc1 -- s_p --> source of M1
    |                              +-- Lc2 -- s_n --> source of M2
    +-- C_T --> vss (0.5 pF, series-tunes the secondary loop)
    +-- tail sink --> vss

  lo_p, lo_n --> lo_buffer (CML, R_L) -- C_lo --> s_p, s_n
  drains d_p, d_n (R_D, C_D) --> if_feedback (R_in, R_F, C_F) and if_ota (CMFB) --> if_p, if_n
  bias (beta multiplier, start-up, ib_sel1, ib_sel0, pd) --> i_core, i_lo, i_ota, v_g, v_cm_lo, v_cm_if
```

## Results

Each figure is the worst over the corners of its row, with the corner named after it. The extracted
column is the sign-off run of signoff/mixer.toml by .ci/run on a clean clone of 5950861
(runs/signoff_table.md), with rf_core, if_amp and bias drawn, extracted with capacitance only and
simulated with the parallel fingers of each transistor merged. The model column is the real-number
model that the same run fitted. The schematic column is `make schematic_table` at 5c19d0b
(runs/schematic_table.md), whose circuits are those of 5950861. Every row at every corner is in
doc/datasheet.rst.

| Row | Limit | Model | Schematic | Extracted |
|---|---|---|---|---|
| Conversion gain at 20 MHz IF, typical | at least 0 dB | 12.3 dB | 11.9 dB | 12.3 dB |
| Conversion gain at 20 MHz IF | at least 6 dB | 10.1 dB, ff_hot | 9.5 dB, ff_hot | 10.2 dB, ff_hot |
| IIP3, two-tone run on transistors, typical | at least 0 dBm | — | +6.3 dBm | +7.2 dBm |
| IIP3, two-tone run on transistors, every corner (project row) | at least 0 dBm | — | +3.7 dBm, ss_cold | +5.6 dBm, ss_cold |
| IIP3 from the model | at least 0 dBm | +5.1 dBm, ss_cold (+7.0 at tt) | — | — |
| LO-to-RF isolation | at least 20 dB | 73.7 dB, ss_hot, the fitted leak | at least 110 dB, every corner (bound at the simulator's floor) | 73.7 dB, ss_hot |
| LO-to-RF isolation, 20 mismatch samples | at least 20 dB | — | 55.1 dB, tt sample 3 | 55.3 dB, tt sample 13 |
| IF -3 dB bandwidth | at least 40 MHz | 63.1 MHz, ss_hot | 66.8 MHz, ss_hot | 64.9 MHz, ss_hot |
| OTA phase margin, differential loop | at least 55 deg | — | 87.1 deg, ss_hot | 83.5 deg, ss_hot |
| OTA phase margin, common-mode loop | at least 55 deg | — | 85.4 deg, ss_hot | 77.8 deg, ss_hot |
| Bias start-up, current ratio after each ramp | 0.95 to 1.05 | — | 1.000 | 1.000 |
| Bias start-up of the drawn bias cell alone (signoff/bias.toml) | 0.95 to 1.05 | — | — | 0.9999 to 1.0002 |
| Supply power, typical | at most 32 mW | — | 23.9 mW | 23.9 mW |
| Supply power, typical, the plan's budget (project row, goal 16 mW) | at most 20 mW | — | 23.9 mW, missed | 23.9 mW, missed and listed in signoff/pending |
| S11 across 2.40 to 2.48 GHz, stretch | at most -8 dB | — | -10.1 dB, ff_hot | -11.1 dB, ss_cold |
| IIP3 from the model, stretch | at least +5 dBm | +5.1 dBm, ss_cold | — | — |
| Model conversion gain, typical, and its error against the transistors | at least 0 dB; within 1 dB | 12.3 dB; 0.017 dB | — | — |
| Model gain at if_band's five tones against the transistors', typical (project goals) | within 1 dB | 0.17 dB at 60 MHz | — | — |
| IIP3 from the model at ss_cold and at tt (project rows, the tt row the model fault's) | at least 0 dBm | +5.1 dBm; +7.0 dBm | — | — |
| LO buffer drain average (project row) | at least 0.9 V | — | 1.00 V, ss_hot | 1.00 V, ss_hot |
| LO buffer drain average at 1.71 V, ib_sel = 11 (project row) | at least 0.9 V | — | 0.907 V, ss_hot | 0.907 V, ss_hot |
| Conversion gain at 1.71 V, ib_sel = 11 (project row) | at least 6 dB | — | 8.9 dB, ff_hot | 9.5 dB, ff_hot |
| IIP3, LO at 0 dBm (project margin row) | at least +3 dBm | — | +3.7 dBm, ss_cold | +5.6 dBm, ss_cold |
| IIP3, LO 3 dB weak and strong (project margin row) | at least +3 dBm | — | +3.1 dBm, ss_cold, LO strong | +5.5 dBm, ss_cold, LO weak |
| Conversion gain (project margin row) | at least 8 dB | — | 9.5 dB, ff_hot | 10.2 dB, ff_hot |
| Conversion gain, LO 3 dB weak (project margin row) | at least 6 dB | — | 9.0 dB, ff_hot | 9.6 dB, ff_hot |
| Supply current in power-down, LO at 0 dBm, typical (project row) | at most 1 uA | — | 0.07 uA | 0.16 uA |
| Supply current in power-down, LO at 0 dBm (project row) | at most 10 uA | — | 0.43 uA, ff_hot | 0.53 uA, ff_hot |
| LO-to-RF isolation in power-down (project row) | at least 20 dB | — | at least 110 dB, every corner (bound at the simulator's floor) | 83.2 dB, ss_hot |
| Wake-up after pd falls, every bias output, the drains and the IF output common mode within 1 % (project row) | at most 10 us | — | 5.1 us, ss_hot | 5.3 us, ss_hot |
| Start-up after each of three releases of pd (project row) | 0.95 to 1.05 | — | 1.000 | 1.000 |
| Noise figure at 20 MHz IF, SSB, an estimate from .noise with the LO stopped (no limit) | — | — | — | 22.7 dB at tt, 24.5 dB at ff_hot (make noise) |

The isolation without mismatch on the schematic is set by the symmetry of the netlist alone, and its
leak lies under ngspice's voltage tolerance (1 uV), so it is printed as a bound at that floor, 110 dB
at 0 dBm of LO. The extracted cells' 73.7 dB comes from their drawn coupling capacitance, and the
mismatch row says more than either. The extracted chain gives 0.4 to 0.7 dB more gain and 0.9 to
1.9 dB more IIP3 than the schematic (ss_cold: +5.6 against +3.7 dBm). The estimated wire loads that
the schematic puts on nets inside the cells, which the extraction replaces, are the likely cause;
that was not checked net by net. The extraction of if_amp costs about 4 degrees of the differential
and 8 of the common-mode phase margin (doc/notes/if_amp_wiring_margin.rst). Drawing the bias cell
raised the gain by about 0.1 dB and lowered the IIP3 by about 0.1 dB at every corner against the
schematic bias, with the bias outputs within 0.06 % in current and v_g 3.4 mV lower (the bias cell's
sign-off of signoff/mixer.toml against the clean-clone table of 45b57f0, and signoff sim of chain at
tt on one tree with each bias netlist, 11.811 against 11.919 dB, both before the LO buffer changed).

The supply row of the plan's budget, at most 20 mW at tt, is not met: the chain draws 23.9 mW, down
from 27.2 mW, and the row stands in signoff/pending. The LO buffer's tail sink was cut from 192 to
152 units of its mirror diode (9.1 to 7.3 mA at tt), R_L raised from 130 to 164 ohm a side at the
same drop, and the CML pair widened from 150 to 250 um a side, because the 0.45 V LO drive does not
switch a narrower pair fully. Four attempts are recorded in doc/notes/lo_drive_attempt_1.rst to
lo_drive_attempt_4.rst. A 5 mA tail with the core's tail cut from 64 to 60 units meets 20 mW
(19.4 mW) and every row of the specification and of the project but the stretch row of the model's
IIP3, which falls to +3.05 dBm at ss_cold against +5 dBm, because the intercept at ss_cold follows
the LO tail current. The 152-unit tail is the lowest
of the tails tried at which that row holds (+5.08 dBm in the clean-clone run). The delivered share of the LO bound,
eta (the fundamental into each source over (2/pi) times the LO tail), is printed by make oppoint at
every corner and crossing with the drawn LO-path capacitance in place: 0.66 at tt, 0.73 at ss_cold,
0.71 at ss_hot and 0.59 at ff_hot, lowest 0.575 at ff_hot with 1.71 V and ib_sel = 11 (make oppoint at
5c19d0b, runs/oppoint.txt, schematic with the extracted LO-path capacitance). The same bench gave
0.57 at tt and 0.46 at the lowest point for the landed buffer.

The drawn cells alone, each in its own sign-off run of the same CI run: rf_core
(runs/signoff_table_rf_core.md, signoff/rf_core.toml) has zero DRC errors in both decks, an LVS match
and LO-to-RF isolation with the lumped passives from 74.2 dB (ss_hot) to 78.9 dB against at least
20 dB, and is 200.7 um by 206.0 um, 41338 um2. if_amp (runs/signoff_table_if_amp.md,
signoff/if_amp.toml) has zero DRC errors in both decks, an LVS match and phase margins of 82.6 and
77.5 degrees (differential and common mode, ss_hot, the worse of its two rows' corners) with its
neighbours as ideal elements at each corner's values, and is 161.6 um by 180.1 um, 29105 um2. The bias
cell (runs/signoff_table_bias.md, signoff/bias.toml) has zero DRC errors in both decks, an LVS match
and a start-up ratio of 0.9999 to 1.0002 after each of three supply ramps, alone with each current
output into a bench voltage source at its mirror diode's V_GS, and is 545.4 um by 145.2 um, 79169 um2.
Most of its width is the one row of PMOS mirror legs (217 fingers of 1 um at L = 2 um) that shares
its gradients with MP1/MP2. The extraction is capacitance-only, with no substrate path and no wire
resistance, so the extracted isolation figures are on the optimistic side; the mismatch row is the
more telling one.

The chain simulates each extraction with the parallel fingers of every transistor merged into one
device of the total width and finger count (`make extracted`, scripts/merge_fingers.tcl), about 50
devices for rf_core and if_amp and 82 for the bias cell in place of some 310 to 380; signoff matches
the merged netlist to the schematic before it simulates it. The kit's model takes part of its
threshold shift from the instance's width, so this also gives each device the width the schematic
gives it (doc/notes/if_amp_extracted_cost.rst).

![rf_core, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout](doc/plots/rf_core_layout.png)

![if_amp, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout](doc/plots/if_amp_layout.png)

![The bias cell, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout](doc/plots/bias_layout.png)

In power-down (pd = 1) the bias cell pulls the beta multiplier's gates to the rails, switches off
the start-up's pull-up, opens both common-mode dividers and pulls i_core, i_lo, i_ota, v_g and
v_cm_lo to vss, so every tail carries no current. v_cm_if rests at vdd, where the IF outputs rest,
so that a release does not drive the output common mode across the rail
(doc/notes/pd_cm_if_rest.rst). The power-down current is an upper bound from a transient with the LO
running (doc/notes/pd_current_settling.rst). With pd = 0 the switches moved no row at tt by more than
0.02 %, apart from the mismatch samples, which the added devices redraw. With the 152-unit LO tail
the LO tail sink keeps 132.7 mV above V_dsat at the highest-current crossing with 1.71 V and
ib_sel = 11, and the CMFB tail 55.7 mV (runs/oppoint.txt), against the 50 mV rule.

The gm-boost is recorded by `make boost` (runs/boost.txt). It compares the chain at typical with the
same chain in which T1 is uncoupled, its secondary shorted and the centre tap held at RF ground by an
ideal 200 pF. On the schematic at tt the chain gave 11.6 dB as designed and 9.0 dB with the centre
tap grounded, a boost of +2.6 dB. C_T is small (0.5 pF) and series-tunes the secondary loop, so the
tail node is not an RF ground in the design itself (doc/notes/gm_boost_loss.rst). That record was made
before if_amp was drawn and was not rerun.

![IF response at the four corners on the extracted cells, from the clean-clone sign-off run, drawn by make plots](doc/plots/if_band.png)

Other design records, each written by its make target into runs/:

- `make crossings` (runs/crossings.txt, at 5c19d0b): chain, two_tone, if_band, ota_loop,
  bias_start, lo_headroom, pd_current, pd_wake and the model at seven crossings of the bias spread
  that the locked corners do not name, the skewed sf and fs among them, on the extracted cells.
  Every row of the specification and every margin row holds there, supply power at most 28.9 mW
  (ss_hot_low_r) against 32 mW. The stretch row of the model's IIP3 misses at the three cold
  crossings with high resistors (+3.94 dBm at ff_cold_high_r, where the chain's two-tone reads
  +4.37 dBm), which stand in signoff/pending. The budget row binds at tt alone and is not met there.
- `make oppoint` (runs/oppoint.txt, at 5c19d0b): the budget terms, the pair's overdrive, every tail
  sink's margin above V_dsat, the OTA's output stage and eta at every corner, crossing and code-11
  point. These are device probes inside the drawn cells, so they run on the schematic, with the
  extracted capacitance of rf_core's LO path beside it (doc/notes/inner_net_probes.rst).
- `make lo_power` (runs/lo_power.txt) and `make compression` (runs/compression.txt), both at
  5c19d0b: conversion gain and IIP3 against LO power from -6 to +6 dBm, and conversion gain against
  RF power with the 1 dB compression point, at every corner on the extracted cells. The model has no
  LO-power input and fixes compression by its form, so these come from transistor runs. Gain and
  IIP3 hold their limits from -3 to +6 dBm of LO; at -6 dBm and ff_hot the gain is 7.4 dB and the
  IIP3 is withheld (an IM3 slope of 3.61). The input-referred 1 dB compression point lies between
  -2.3 dBm (ss_cold) and -0.6 dBm (ff_hot).
- `make model_sweep` (runs/model_sweep.txt): output and IM3 against input power over a 1 dB grid
  from the model at every corner, with the parameters of the clean-clone sign-off run of 5950861 and
  its transistor two-tone points beside them. The model waits for both poles of its IF response to
  settle before its window opens, so a double pole (ss_hot) no longer bends its IM3 at low levels
  (doc/notes/model_sweep_settle.rst).
- `make supply_split` (runs/supply_split.txt, at 5c19d0b): supply current of each block at every
  corner, on the schematic. At tt the LO buffer draws 7.3 mA, the core 3.4 mA, the OTA 2.3 mA and the
  bias 0.25 mA.
- `make modes` (runs/modes.txt, at 102b709): supply power, conversion gain and two-tone IIP3 at each
  ib_sel code at tt and at the worst corner on the extracted cells, the datasheet's table of modes.
  The codes trade power for linearity: 18.2 mW at tt with +4.6 dBm (+3.6 dBm at ss_cold) at code 00,
  23.9 mW with +7.2 dBm (+5.6) at the default 10, and 26.7 mW with +8.2 dBm (+6.2) at 11, while the
  gain stays within 0.2 dB of 12.2 dB at tt.
- `make noise` (runs/noise.txt, at 102b709): the noise-figure estimate at 20 MHz IF at every corner
  on the extracted cells, SSB 21.4 dB (ss_cold) to 24.5 dB (ff_hot), DSB 3.0 dB lower. ngspice has
  no periodic noise analysis and its devices are silent in transient, so the LO is stopped at eight
  points of its cycle: the IF-side devices come from a .noise at 20 MHz and the RF-side devices from
  a .noise at 2.42 GHz and its image, referred to the input and carried down by the chain's
  conversion gain. It is an estimate and says so. The note doc/notes/noise_estimate.rst names every
  approximation and the checks: a matched 6 dB pad reads 6.02 dB DSB through the same arithmetic,
  and the kit's poly resistors make their 4kTR in .noise at every drawn width and corner.
- `make im3_sweep` (runs/im3_sweep.txt): the odd and even bins of the chain's two-tone run and of
  the model's core fit from -35 to -10 dBm a tone at 2.5 and 5 ps, the 64 runs that decided the
  levels and steps of both benches (doc/notes/im3_sweep.rst), made before if_amp was drawn.
- `make margin` (runs/margin.txt), `make lo_tail`, `make settle` and `make passives`: the margin
  rows on the first circuit and each recorded attempt at the margin, conversion gain against the LO
  tail from 50 to 150 percent, the chain with three times the settling time, and the chain with the
  passives 10 percent off in inductance and at a Q of 6. These were made on the schematic before
  if_amp was drawn, the LO tail was cut to 152 units and the levels of the two-tone bench followed
  the intercept, and were not rerun. `make lo_halved` (runs/lo_halved.txt) runs two_tone with the LO
  tail halved to 76 units on the schematic at tt; it was rerun on the 152-unit tail, where the copy
  still passes its row at +0.05 dBm, a listed miss in signoff/pending.

`make plots` draws doc/plots/ from the last sign-off run and runs/lo_tail.txt with gnuplot, and `make
layout_png` draws the layout plots with the klayout module. The time of each bench in the last
clean-clone sign-off and of each whole sign-off is in doc/timing.rst (`make timing_kept`), from
runs/signoff_time.txt: .ci/run on a clean clone of 5950861 took 9.7 minutes on eight cores, and the
four sign-offs 40.9 CPU-minutes together (mixer 36.1, rf_core 2.5, bias 1.9, if_amp 0.4), against
31.1 CPU-minutes for the three sign-offs of the landed tree 457687a run the same way on the same
machine (a ratio of 1.32), whose verdicts failed only their lock check, because the lock had gained
the bias cell's limits. The planted faults of the mixer now build with make extracted, and the
extracted bias cell makes each chain transient about a quarter longer (doc/notes/bias_extracted_cost.rst). The
review of the plan with the test that covers each finding is in doc/design_review.rst, and each
design failure met on the way has a note in doc/notes/.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rf_in | input | RF, 50 ohm source |
| lo_p, lo_n | input | differential LO, 0 dBm available through 50 ohm |
| if_p, if_n | output | differential IF, for 2 pF parallel 10 kohm |
| ib_sel1, ib_sel0 | static input | bias code, core and LO tails together: 00 70 %, 01 85 %, 10 100 % (default), 11 115 % |
| pd | static input | power-down: vdd powers the chain down, vss runs it |

The IP has no logic. The two bias code pins and pd are static: the code pins switch mirror legs in the
bias cell through transmission gates, and pd switches the bias cell's own devices. There is no trim,
calibration or sequencing, so nothing needs a state or a clock.

## Use

    make            # builds the netlists, draws the cells and runs the chain at typical, printing its figures
    make layout     # draws rf_core, if_amp and bias in Magic (build/layout/*.mag and *.gds, not kept)
    make extracted  # extracts the three cells and merges their fingers (build/extracted, build/merged)
    make test       # unit tests of the measurement code and the whole sign-off of every configuration
    make record     # the whole sign-off of every configuration, with the row tables kept in runs/

Every target that needs the extracted cells redraws the layout from scratch first, so two such
targets, or one of them and a sign-off, must not run at once in one tree. The records were run side
by side from their scripts after one `make extracted`.

`make test` runs `signoff run` on every configuration in signoff/: signoff/mixer.toml (the whole
chain on the extracted cells), signoff/rf_core.toml (the drawn core: DRC in both decks, LVS,
extraction and core_leak), signoff/if_amp.toml (the drawn amplifier: DRC, LVS, extraction and
amp_loop) and signoff/bias.toml (the drawn bias cell: DRC, LVS, extraction and bias_ramp). Each run ends
with `SIGNOFF PASS`, `SIGNOFF OPEN` or `SIGNOFF FAIL`, and `make test` prints signoff/pending, the list
of everything not met or not built yet. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands on that list.

The project needs the `signoff` command on PATH, besides ngspice, Icarus Verilog (iverilog and vvp, for
the model), xschem, Magic, Netgen, KLayout, Tcl with tcllib, make and the sky130A kit under PDK_ROOT. `make plots` also needs gnuplot, and `make
layout_png` a Python with the klayout module ($PYTHON_EXE).

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: mixer_core, lo_buffer, if_ota, bias |
| spice/ | levels above them: rf_core, if_feedback, if_amp, passives (lumped T1 and source coil), mixer_top |
| layout/ | rf_core.tcl, if_amp.tcl and bias.tcl, the Magic scripts that draw the three cells from the kit's device generators, and draw.tcl, the helpers they share |
| benches/ | ngspice decks, one a bench, and their post scripts in benches/post/; two_tone.tcl, model.tcl, amp_loop.tcl and bias_ramp.tcl drive the command benches two_tone, model, amp_loop and bias_ramp through command.tcl, two_tone.sp and the block decks model_core.sp, model_band.sp and model_if.sp; noise_lo.sp, noise_states.sp and noise_poly.sp serve make noise |
| model/ | the real-number SystemVerilog model (mixer_model.sv, its testbench) and model.tcl, which runs it in Icarus and measures its output |
| measure/ | measurement library (DFT at a bin, IIP3 with slope checks, cubic and pole fits, bandwidth, phase margin, isolation) |
| tests/ | unit tests of the measurement library, the model, the post scripts and the record scripts, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the chain and of the three drawn cells, the locked limits and the pending list |
| scripts/ | Tcl run scripts behind the make targets, the merge of extracted fingers, the configurations of the design records, the layout plots |
| runs/ | design records written by make targets |
| doc/ | datasheet, review table, timing, notes on design failures, plots |
