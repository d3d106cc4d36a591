# aalder-mix

aalder-mix is a 2.4 GHz down-conversion mixer for the receive path of a low-IF radio on SKY130. It is a
transformer-coupled, gm-boosted, source-pumped NMOS transconductance mixer in single-balanced form. RF
drives the common gates of the pair M1/M2, the differential LO drives the two sources, and an antiphase
1:2 transformer T1 feeds the inverted RF into the centre tap of the source coil. A CML LO buffer with
resistor loads drives the sources, a fully differential two-stage Miller OTA with continuous-time CMFB
amplifies the IF, and a beta-multiplier bias with start-up feeds every block. It runs from 1.71 to
1.89 V over -40 to 85 C, for RF from 2.40 to 2.48 GHz.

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
  bias (beta multiplier, start-up, ib_sel1, ib_sel0) --> i_core, i_lo, i_ota, v_g, v_cm_lo, v_cm_if
```

## Results

Each figure is the worst over the corners of its row, with the corner named after it. The model
column is the real-number model fitted by the model bench, the extracted column the sign-off run of
signoff/mixer.toml on a clean clone (runs/signoff_table.md), with rf_core drawn and extracted with
capacitance only beside the schematic IF amplifier and bias. The schematic column is the last `make
schematic_table` (runs/schematic_table.md); its IIP3 figures come from the two-tone bench at -30 and
-25 dBm a tone, before the levels followed the intercept, and were not rerun. Every row at every
corner is in doc/datasheet.rst.

| Row | Limit | Model | Schematic | Extracted core |
|---|---|---|---|---|
| Conversion gain at 20 MHz IF, typical | at least 0 dB | 11.8 dB | 11.6 dB | 11.8 dB |
| Conversion gain at 20 MHz IF | at least 6 dB | 9.6 dB, ff_hot | 9.2 dB, ff_hot | 9.6 dB, ff_hot |
| IIP3, two-tone run on transistors, typical | at least 0 dBm | — | +8.0 dBm | +8.5 dBm |
| IIP3, two-tone run on transistors, every corner (project row) | at least 0 dBm | +6.0 dBm, ss_cold | +5.5 dBm, ss_cold | +6.8 dBm, ss_cold |
| IIP3 from the model | at least 0 dBm | +6.0 dBm, ss_cold (+8.1 at tt) | — | — |
| LO-to-RF isolation | at least 20 dB | 71.2 dB, ss_hot, the fitted leak | 121.6 dB, ss_hot | 71.2 dB, ss_hot |
| LO-to-RF isolation, 20 mismatch samples | at least 20 dB | — | 53.1 dB, tt sample 7 | 51.8 dB, tt sample 1 |
| IF -3 dB bandwidth | at least 40 MHz | 63.4 MHz, ss_hot | 66.9 MHz, ss_hot | 65.0 MHz, ss_hot |
| OTA phase margin, differential loop | at least 55 deg | — | 86.6 deg, ss_hot | 86.5 deg, ss_hot |
| OTA phase margin, common-mode loop | at least 55 deg | — | 84.2 deg, ss_hot | 84.2 deg, ss_hot |
| Bias start-up, current ratio after each ramp | 0.95 to 1.05 | — | 1.000 | 1.000 |
| Supply power, typical | at most 32 mW | — | 27.2 mW | 27.2 mW |
| S11 across 2.40 to 2.48 GHz, stretch | at most -8 dB | — | -10.5 dB, ff_hot | -11.1 dB, ss_hot |
| IIP3 from the model, stretch | at least +5 dBm | +6.0 dBm, ss_cold | — | — |
| Model conversion gain, typical, and its error against the transistors | at least 0 dB; within 1 dB | 11.8 dB; 0.04 dB | — | — |
| Model gain at if_band's five tones against the transistors', typical (project goals) | within 1 dB | 0.18 dB at 60 MHz | — | — |
| IIP3 from the model at ss_cold (project row of the model's fault) | at least 0 dBm | +6.0 dBm | — | — |
| LO buffer drain average (project row) | at least 0.9 V | — | 1.02 V, ss_hot | 1.02 V, ss_hot |
| LO buffer drain average at 1.71 V, ib_sel = 11 (project row) | at least 0.9 V | — | 0.92 V, ss_hot | 0.93 V, ss_hot |
| Conversion gain at 1.71 V, ib_sel = 11 (project row) | at least 6 dB | — | 8.4 dB, ff_hot | 8.9 dB, ff_hot |
| IIP3, LO at 0 dBm (project margin row) | at least +3 dBm | — | +5.5 dBm, ss_cold | +6.8 dBm, ss_cold |
| IIP3, LO 3 dB weak and strong (project margin row) | at least +3 dBm | — | +5.2 dBm, ss_cold, LO strong | +6.6 dBm, ss_cold, LO weak |
| Conversion gain (project margin row) | at least 8 dB | — | 9.2 dB, ff_hot | 9.6 dB, ff_hot |
| Conversion gain, LO 3 dB weak (project margin row) | at least 6 dB | — | 8.3 dB, ff_hot | 8.8 dB, ff_hot |

The isolation without mismatch on the schematic is set by the symmetry of the netlist alone; the
extracted core's 71 dB comes from its drawn coupling capacitance, and the mismatch row says more than
either. The extracted core gives 0.2 to 0.5 dB more gain than the schematic. The estimated wire loads
that the schematic puts on the nets inside the core, which the extraction replaces, are the likely
cause; that was not checked net by net.

The drawn core alone, `make record` (runs/signoff_table_rf_core.md, `signoff run signoff/rf_core.toml`):
zero DRC errors in both decks, an LVS match, and LO-to-RF isolation of the extracted core with the
lumped passives from 71.7 dB (ss_hot) to 76.4 dB against at least 20 dB. The core is 181.8 um by
204.8 um, 37231 um2. The extraction is capacitance-only, with no substrate path and no wire
resistance, so the extracted isolation figures are capacitance-only and on the optimistic side; the
mismatch row is the more telling one.

![rf_core, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout](doc/plots/rf_core_layout.png)

The gm-boost is recorded by `make boost` (runs/boost.txt). It compares the chain at typical with the
same chain in which T1 is uncoupled, its secondary shorted and the centre tap held at RF ground by an
ideal 200 pF. On the schematic at tt the chain gives 11.6 dB as designed and 9.0 dB with the centre
tap grounded, a boost of +2.6 dB. C_T is small (0.5 pF) and series-tunes the secondary loop, so the
tail node is not an RF ground in the design itself (doc/notes/gm_boost_loss.rst).

![IF response at the four corners, extracted core, from the sign-off run of make record, drawn by make plots](doc/plots/if_band.png)

Other design records, on the schematic and at tt unless named, each written by its make target into
runs/:

- `make margin` (runs/margin.txt): the margin rows on the first circuit and each recorded attempt at
  the margin, labelled, with the design as it stands under as_designed.
- `make crossings` (runs/crossings.txt): chain, two_tone, if_band, ota_loop, bias_start and
  lo_headroom at seven crossings of the bias spread that the locked corners do not name, the skewed
  sf and fs among them. Every row holds there except supply power, 32.6 mW at ss_hot_low_r, which
  stands in signoff/pending; the specification bounds it at tt.
- `make oppoint` (runs/oppoint.txt): the budget terms, the pair's overdrive and every tail sink's
  margin above V_dsat at every corner, crossing and code-11 point. These are device probes inside
  rf_core, so they run on the schematic only (doc/notes/inner_net_probes.rst).
- `make lo_power` (runs/lo_power.txt) and `make compression` (runs/compression.txt): conversion gain
  and IIP3 against LO power from -6 to +6 dBm, and conversion gain against RF power with the 1 dB
  compression point, at every corner on the extracted core. The model has no LO-power input and
  fixes compression by its form, so these come from transistor runs. Their IIP3 column was made by
  the two-tone bench at -30 and -25 dBm a tone, before the levels followed the intercept, and was
  not rerun.
- `make im3_sweep` (runs/im3_sweep.txt): the odd and even bins of the chain's two-tone run and of
  the model's core fit from -35 to -10 dBm a tone at 2.5 and 5 ps, which set the levels and steps
  of both benches (doc/notes/model_core_floor.rst). The record holds 64 of its 176 runs
  (signoff/pending: im3_sweep_partial).
- `make model_sweep` (runs/model_sweep.txt): output and IM3 against input power over a 1 dB grid
  from the model at every corner, with the parameters of the last sign-off run and its transistor
  two-tone points beside them.
- `make supply_split` (runs/supply_split.txt): supply current of each block at every corner, on the
  schematic.
- `make lo_tail`, `make settle`, `make lo_halved` and `make passives`: conversion gain against the
  LO tail from 50 to 150 percent, the chain with three times the settling time, two_tone with the LO
  tail halved, and the chain at ss_cold and ff_hot with the passives 10 percent off in inductance and
  at a Q of 6.

`make plots` draws doc/plots/ from the last sign-off run and runs/lo_tail.txt, with gnuplot, and `make
layout_png` draws the layout plot with the klayout module. The time of each bench in the last clean-clone sign-off and of each whole sign-off is in
doc/timing.rst (`make timing_kept`), from runs/signoff_time.txt: 176.2 CPU-minutes and 31.3 wall
minutes for signoff/mixer.toml, and 32.4 minutes for the whole of .ci/run, against the 30 minutes
that CI is given. The last landed tree took 213.4 CPU-minutes on the same machine
(signoff/pending: ci_time_budget). The review of the plan with the test that covers
each finding is in doc/design_review.rst, and each design failure met on the way has a note in
doc/notes/.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rf_in | input | RF, 50 ohm source |
| lo_p, lo_n | input | differential LO, 0 dBm available through 50 ohm |
| if_p, if_n | output | differential IF, for 2 pF parallel 10 kohm |
| ib_sel1, ib_sel0 | static input | bias code, core and LO tails together: 00 70 %, 01 85 %, 10 100 % (default), 11 115 % |

The IP has no logic. The two bias code pins are static and switch mirror legs in the bias cell through
transmission gates, and there is no trim, calibration or sequencing, so nothing needs a state or a clock.

## Use

    make          # builds the netlists, draws the core and runs the chain at typical, printing its figures
    make layout   # draws rf_core in Magic (build/layout/rf_core.mag and rf_core.gds, not kept)
    make test     # unit tests of the measurement code and the whole sign-off of both configurations
    make record   # the whole sign-off of both configurations, with the row tables kept in runs/

`make test` runs `signoff run` on signoff/mixer.toml (the whole chain, with the extracted core) and on
signoff/rf_core.toml (the drawn core: DRC in both decks, LVS, extraction and core_leak). Each run ends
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
| spice/ | levels above them: rf_core, passives (lumped T1 and source coil), if_feedback, mixer_top |
| layout/ | rf_core.tcl, the Magic script that draws the core from the kit's device generators |
| benches/ | ngspice decks, one a bench, and their post scripts in benches/post/; two_tone.tcl and model.tcl drive the command benches two_tone and model through command.tcl, two_tone.sp and the block decks model_core.sp, model_band.sp and model_if.sp |
| model/ | the real-number SystemVerilog model (mixer_model.sv, its testbench) and model.tcl, which runs it in Icarus and measures its output |
| measure/ | measurement library (DFT at a bin, IIP3 with slope checks, cubic and pole fits, bandwidth, phase margin, isolation) |
| tests/ | unit tests of the measurement library, the model, the post scripts and the record scripts, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the chain and of the drawn core, the locked limits and the pending list |
| scripts/ | Tcl run scripts behind the make targets, the configurations of the design records, the layout plot |
| runs/ | design records written by make targets |
| doc/ | datasheet, review table, timing, notes on design failures, plots |
