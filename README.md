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

Every figure below is from the schematic netlists (xschem, with junction areas and estimated wire
loads) and comes from the sign-off run of this tree, `make record`, which runs `signoff run
signoff/mixer.toml` and keeps its row table in runs/signoff_table.md. Nothing is extracted yet and
the real-number model is not built, so no figure is from a layout or from the model.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| Conversion gain at 20 MHz IF, typical | at least 0 dB | 12.4 dB | tt |
| Conversion gain at 20 MHz IF | at least 6 dB | 9.4 dB | ff_hot |
| IIP3, two-tone run on transistors | at least 0 dBm | +5.3 dBm | tt |
| IIP3, two-tone run on transistors, every corner (project row) | at least 0 dBm | +1.2 dBm | ss_cold |
| IIP3 from the model | at least 0 dBm | not built | |
| LO-to-RF isolation | at least 20 dB | 126 dB | ss_hot |
| LO-to-RF isolation, 20 mismatch samples | at least 20 dB | 55.6 dB | tt, sample 2 |
| IF -3 dB bandwidth | at least 40 MHz | 68.8 MHz | ss_hot |
| OTA phase margin, differential loop | at least 55 deg | 83.1 deg | ss_cold |
| OTA phase margin, common-mode loop | at least 55 deg | 83.3 deg | ss_cold |
| Bias start-up, current ratio after each ramp | 0.95 to 1.05 | 0.99998 | ss_cold |
| Supply power | at most 32 mW | 21.5 mW | tt |
| LO buffer drain average (project row) | at least 0.9 V | 1.24 V | ss_hot |
| LO buffer drain average at 1.71 V, ib_sel = 11 (project row) | at least 0.9 V | 1.11 V | ff_hot |
| Conversion gain at 1.71 V, ib_sel = 11 (project row) | at least 6 dB | 7.8 dB | ff_hot |
| S11 across 2.40 to 2.48 GHz, stretch | at most -8 dB | -10.9 dB | ss_hot |
| IIP3 from the model, stretch | at least +5 dBm | not built | |

The isolation without mismatch is set by the symmetry of the schematic alone, so only the mismatch row
says much before layout. IIP3 is lowest at ss_cold, where the gain is highest, and there the front end
sets most of it.

The gm-boost is recorded by `make boost` (runs/boost.txt). It compares the chain at typical with the
same chain in which T1 is uncoupled, its secondary shorted and the centre tap held at RF ground by an
ideal 200 pF. On the schematic at tt the chain gives 12.4 dB as designed and 10.4 dB with the centre
tap grounded, a boost of +2.0 dB. C_T is small (0.5 pF) and series-tunes the secondary loop, so the
tail node is not an RF ground in the design itself (doc/notes/gm_boost_loss.rst).

![IF response at the four corners](doc/plots/if_band.png)

Other design records, on the schematic and at tt unless named, each written by its make target into runs/:
conversion gain against the LO tail from 50 to 150 percent (`make lo_tail`), the chain with three
times the settling time (`make settle`), two_tone with the LO tail halved (`make lo_halved`) and the
shortest bench of each block at the crossings of the bias spread (`make crossings`), and the chain
at ss_cold and ff_hot with the passives 10 percent off in inductance and at a Q of 6 (`make passives`). `make plots`
draws doc/plots/ from the last sign-off run and runs/lo_tail.txt, with gnuplot. The time each
bench takes is in doc/timing.rst, and the review of the plan with the test that covers each finding is
in doc/design_review.rst.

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

    make          # builds the netlists and runs the chain at typical, printing its figures
    make test     # unit tests of the measurement code and the whole sign-off

The project needs the `signoff` command on PATH, besides ngspice, xschem, Tcl with tcllib, make and the
sky130A kit under PDK_ROOT. `make plots` also needs gnuplot. `make test` ends with `SIGNOFF PASS`, `SIGNOFF OPEN` or `SIGNOFF FAIL` and
prints signoff/pending, the list of everything not met or not built yet. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands on that list.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: mixer_core, lo_buffer, if_ota, bias |
| spice/ | levels above them: rf_core, passives (lumped T1 and source coil), if_feedback, mixer_top |
| benches/ | ngspice decks, one a bench, and their post scripts in benches/post/ |
| measure/ | measurement library (DFT at a bin, IIP3 with slope checks, bandwidth, phase margin, isolation) |
| tests/ | unit tests of the measurement library and the post scripts, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| scripts/ | Tcl run scripts behind the make targets, and the configurations of the design records |
| runs/ | design records written by make targets |
| doc/ | review table, timing, notes on design failures |
