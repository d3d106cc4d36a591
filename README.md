# aalder-mix

aalder-mix is a 2.4 GHz down-conversion mixer for the receive path of a low-IF radio on SKY130. It is a
transformer-coupled, gm-boosted, source-pumped NMOS transconductance mixer in single-balanced form. RF
drives the common gates of the pair M1/M2, the differential LO drives the two sources, and an antiphase
1:2 transformer T1 feeds the inverted RF into the centre tap of the source coil. A CML LO buffer with
resistor loads drives the sources, a fully differential two-stage Miller OTA with continuous-time CMFB
amplifies the IF, and a beta-multiplier bias with start-up feeds every block. A static pin pd powers
the whole chain down. It runs from 1.71 to 1.89 V over -40 to 85 C, for RF from 2.40 to 2.48 GHz. The
mixer core with the LO buffer (rf_core) and the OTA with its feedback network (if_amp) are drawn in
Magic, and the bias cell is a schematic.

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
column is the sign-off run of signoff/mixer.toml by .ci/run on a clean clone (runs/signoff_table.md),
with rf_core and if_amp drawn, extracted with capacitance only and simulated with the parallel fingers
of each transistor merged, beside the schematic bias cell. The model column is the real-number model
that the same run fitted. The schematic column is `make schematic_table` (runs/schematic_table.md).
Every row at every corner is in doc/datasheet.rst.

| Row | Limit | Model | Schematic | Extracted |
|---|---|---|---|---|
| Conversion gain at 20 MHz IF, typical | at least 0 dB | 11.8 dB | 11.6 dB | 11.8 dB |
| Conversion gain at 20 MHz IF | at least 6 dB | 9.6 dB, ff_hot | 9.2 dB, ff_hot | 9.7 dB, ff_hot |
| IIP3, two-tone run on transistors, typical | at least 0 dBm | — | +8.0 dBm | +8.4 dBm |
| IIP3, two-tone run on transistors, every corner (project row) | at least 0 dBm | — | +5.5 dBm, ss_cold | +6.5 dBm, ss_cold |
| IIP3 from the model | at least 0 dBm | +6.0 dBm, ss_cold (+8.1 at tt) | — | — |
| LO-to-RF isolation | at least 20 dB | 71.1 dB, ss_hot, the fitted leak | 116.8 dB, ss_cold | 71.1 dB, ss_hot |
| LO-to-RF isolation, 20 mismatch samples | at least 20 dB | — | 55.5 dB, tt sample 11 | 53.6 dB, tt sample 13 |
| IF -3 dB bandwidth | at least 40 MHz | 63.3 MHz, ss_hot | 66.5 MHz, ss_hot | 65.1 MHz, ss_hot |
| OTA phase margin, differential loop | at least 55 deg | — | 87.1 deg, ss_hot | 83.5 deg, ss_hot |
| OTA phase margin, common-mode loop | at least 55 deg | — | 85.4 deg, ss_hot | 77.6 deg, ss_hot |
| Bias start-up, current ratio after each ramp | 0.95 to 1.05 | — | 1.000 | 1.000 |
| Supply power, typical | at most 32 mW | — | 27.2 mW | 27.2 mW |
| S11 across 2.40 to 2.48 GHz, stretch | at most -8 dB | — | -10.5 dB, ff_hot | -10.9 dB, ss_cold |
| IIP3 from the model, stretch | at least +5 dBm | +6.0 dBm, ss_cold | — | — |
| Model conversion gain, typical, and its error against the transistors | at least 0 dB; within 1 dB | 11.8 dB; 0.002 dB | — | — |
| Model gain at if_band's five tones against the transistors', typical (project goals) | within 1 dB | 0.16 dB at 60 MHz | — | — |
| IIP3 from the model at ss_cold and at tt (project rows, the tt row the model fault's) | at least 0 dBm | +6.0 dBm; +8.1 dBm | — | — |
| LO buffer drain average (project row) | at least 0.9 V | — | 1.02 V, ss_hot | 1.02 V, ss_hot |
| LO buffer drain average at 1.71 V, ib_sel = 11 (project row) | at least 0.9 V | — | 0.92 V, ss_hot | 0.92 V, ss_hot |
| Conversion gain at 1.71 V, ib_sel = 11 (project row) | at least 6 dB | — | 8.4 dB, ff_hot | 8.9 dB, ff_hot |
| IIP3, LO at 0 dBm (project margin row) | at least +3 dBm | — | +5.5 dBm, ss_cold | +6.5 dBm, ss_cold |
| IIP3, LO 3 dB weak and strong (project margin row) | at least +3 dBm | — | +5.3 dBm, ss_cold, LO strong | +6.4 dBm, ss_cold, LO weak |
| Conversion gain (project margin row) | at least 8 dB | — | 9.2 dB, ff_hot | 9.7 dB, ff_hot |
| Conversion gain, LO 3 dB weak (project margin row) | at least 6 dB | — | 8.3 dB, ff_hot | 8.9 dB, ff_hot |
| Supply current in power-down, LO at 0 dBm, typical (project row) | at most 1 uA | — | 0.07 uA | 0.10 uA |
| Supply current in power-down, LO at 0 dBm (project row) | at most 10 uA | — | 0.43 uA, ff_hot | 0.46 uA, ff_hot |
| LO-to-RF isolation in power-down (project row) | at least 20 dB | — | 201.3 dB, ss_hot | 91.0 dB, ss_hot |
| Wake-up after pd falls, every bias output, the drains and the IF output common mode within 1 % (project row) | at most 10 us | — | 5.0 us, ss_hot | 5.3 us, ss_hot |
| Start-up after each of three releases of pd (project row) | 0.95 to 1.05 | — | 1.000 | 1.000 |

The isolation without mismatch on the schematic is set by the symmetry of the netlist alone; the
extracted cells' 71 dB comes from their drawn coupling capacitance, and the mismatch row says more
than either. The extracted chain gives up to 0.5 dB more gain than the schematic. The estimated wire
loads that the schematic puts on nets inside the cells, which the extraction replaces, are the likely
cause; that was not checked net by net. The extraction of if_amp costs about 4 degrees of the
differential and 8 of the common-mode phase margin (doc/notes/if_amp_wiring_margin.rst).

The drawn cells alone, each in its own sign-off run of the same CI run: rf_core
(runs/signoff_table_rf_core.md, signoff/rf_core.toml) has zero DRC errors in both decks, an LVS match
and LO-to-RF isolation with the lumped passives from 71.7 dB (ss_hot) to 76.4 dB against at least
20 dB, and is 181.8 um by 204.8 um, 37231 um2. if_amp (runs/signoff_table_if_amp.md,
signoff/if_amp.toml) has zero DRC errors in both decks, an LVS match and phase margins of 82.6 and
77.5 degrees (differential and common mode, ss_hot, the worse of its two rows' corners) with its
neighbours as ideal elements at each corner's values, and is 161.6 um by 180.1 um, 29095 um2. The
extraction is capacitance-only, with no substrate path and no wire resistance, so the extracted
isolation figures are on the optimistic side; the mismatch row is the more telling one.

The chain simulates each extraction with the parallel fingers of every transistor merged into one
device of the total width and finger count (`make extracted`, scripts/merge_fingers.tcl), about 50
devices a cell in place of some 370; signoff matches the merged netlist to the schematic before it
simulates it. The kit's model takes part of its threshold shift from the instance's width, so this
also gives each device the width the schematic gives it (doc/notes/if_amp_extracted_cost.rst).

![rf_core, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout](doc/plots/rf_core_layout.png)

![if_amp, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout](doc/plots/if_amp_layout.png)

In power-down (pd = 1) the bias cell pulls the beta multiplier's gates to the rails, switches off
the start-up's pull-up, opens both common-mode dividers and pulls i_core, i_lo, i_ota, v_g and
v_cm_lo to vss, so every tail carries no current. v_cm_if rests at vdd, where the IF outputs rest,
so that a release does not drive the output common mode across the rail
(doc/notes/pd_cm_if_rest.rst). The power-down current is an upper bound from a transient with the LO
running (doc/notes/pd_current_settling.rst). With pd = 0 the switches moved no row at tt by more than
0.02 %, apart from the mismatch samples, which the added devices redraw, and the LO tail sink keeps 60.6 mV above V_dsat at the highest-current crossing with 1.71 V
and ib_sel = 11 (runs/oppoint.txt), against the 50 mV rule.

The gm-boost is recorded by `make boost` (runs/boost.txt). It compares the chain at typical with the
same chain in which T1 is uncoupled, its secondary shorted and the centre tap held at RF ground by an
ideal 200 pF. On the schematic at tt the chain gave 11.6 dB as designed and 9.0 dB with the centre
tap grounded, a boost of +2.6 dB. C_T is small (0.5 pF) and series-tunes the secondary loop, so the
tail node is not an RF ground in the design itself (doc/notes/gm_boost_loss.rst). That record was made
before if_amp was drawn and was not rerun.

![IF response at the four corners on the extracted cells, from the clean-clone sign-off run, drawn by make plots](doc/plots/if_band.png)

Other design records, each written by its make target into runs/:

- `make crossings` (runs/crossings.txt): chain, two_tone, if_band, ota_loop, bias_start,
  lo_headroom, pd_current, pd_wake and the model at seven crossings of the bias spread that the
  locked corners do not name, the skewed sf and fs among them, on the extracted cells. Every row
  holds there except supply power, 32.7 mW at ss_hot_low_r, which stands in signoff/pending (the
  specification bounds it at tt), and the stretch row of the model's IIP3, +4.84 dBm at
  ff_cold_high_r, where the chain's two-tone reads +5.30 dBm.
- `make oppoint` (runs/oppoint.txt): the budget terms, the pair's overdrive, every tail sink's
  margin above V_dsat and the OTA's output stage at every corner, crossing and code-11 point. These
  are device probes inside the drawn cells, so they run on the schematic only
  (doc/notes/inner_net_probes.rst).
- `make lo_power` (runs/lo_power.txt) and `make compression` (runs/compression.txt): conversion gain
  and IIP3 against LO power from -6 to +6 dBm, and conversion gain against RF power with the 1 dB
  compression point, at every corner on the extracted cells. The model has no LO-power input and
  fixes compression by its form, so these come from transistor runs. Gain and IIP3 hold their limits
  from -3 to +6 dBm of LO; at -6 dBm and ff_hot the gain is 5.9 dB and the IIP3 is withheld.
- `make model_sweep` (runs/model_sweep.txt): output and IM3 against input power over a 1 dB grid
  from the model at every corner, with the parameters of the clean-clone sign-off run and its
  transistor two-tone points beside them.
- `make supply_split` (runs/supply_split.txt): supply current of each block at every corner, on the
  schematic.
- `make im3_sweep` (runs/im3_sweep.txt): the odd and even bins of the chain's two-tone run and of
  the model's core fit from -35 to -10 dBm a tone at 2.5 and 5 ps, the 64 runs that decided the
  levels and steps of both benches (doc/notes/im3_sweep.rst), made before if_amp was drawn.
- `make margin` (runs/margin.txt), `make lo_tail`, `make settle`, `make lo_halved` and `make
  passives`: the margin rows on the first circuit and each recorded attempt at the margin, conversion
  gain against the LO tail from 50 to 150 percent, the chain with three times the settling time,
  two_tone with the LO tail halved, and the chain with the passives 10 percent off in inductance and
  at a Q of 6. These were made on the schematic before if_amp was drawn and before the levels of the
  two-tone bench followed the intercept, and were not rerun.

`make plots` draws doc/plots/ from the last sign-off run and runs/lo_tail.txt with gnuplot, and `make
layout_png` draws the layout plots with the klayout module. The time of each bench in the last
clean-clone sign-off and of each whole sign-off is in doc/timing.rst (`make timing_kept`), from
runs/signoff_time.txt: .ci/run took 4.8 minutes on eight cores, and the three sign-offs 21.7
CPU-minutes together (mixer 19.9, rf_core 1.6, if_amp 0.2), against 136.3 CPU-minutes and 28.9 wall
minutes for the mixer sign-off of the landed tree 9c8c8f7 on the same machine. The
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
    make layout     # draws rf_core and if_amp in Magic (build/layout/*.mag and *.gds, not kept)
    make extracted  # extracts both cells and merges their fingers (build/extracted, build/merged)
    make test       # unit tests of the measurement code and the whole sign-off of every configuration
    make record     # the whole sign-off of every configuration, with the row tables kept in runs/

`make test` runs `signoff run` on every configuration in signoff/: signoff/mixer.toml (the whole
chain on the extracted cells), signoff/rf_core.toml (the drawn core: DRC in both decks, LVS,
extraction and core_leak) and signoff/if_amp.toml (the drawn amplifier: DRC, LVS, extraction and
amp_loop). Each run ends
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
| layout/ | rf_core.tcl and if_amp.tcl, the Magic scripts that draw the two cells from the kit's device generators |
| benches/ | ngspice decks, one a bench, and their post scripts in benches/post/; two_tone.tcl, model.tcl and amp_loop.tcl drive the command benches two_tone, model and amp_loop through command.tcl, two_tone.sp and the block decks model_core.sp, model_band.sp and model_if.sp |
| model/ | the real-number SystemVerilog model (mixer_model.sv, its testbench) and model.tcl, which runs it in Icarus and measures its output |
| measure/ | measurement library (DFT at a bin, IIP3 with slope checks, cubic and pole fits, bandwidth, phase margin, isolation) |
| tests/ | unit tests of the measurement library, the model, the post scripts and the record scripts, planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the chain and of the two drawn cells, the locked limits and the pending list |
| scripts/ | Tcl run scripts behind the make targets, the merge of extracted fingers, the configurations of the design records, the layout plots |
| runs/ | design records written by make targets |
| doc/ | datasheet, review table, timing, notes on design failures, plots |
