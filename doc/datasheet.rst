aalder-mix datasheet
====================

The design
----------

aalder-mix is a 2.4 GHz down-conversion mixer for the receive path of a low-IF radio on SKY130. It is a
transformer-coupled, gm-boosted, source-pumped NMOS transconductance mixer in single-balanced form,
followed by a differential IF amplifier. The IP contains four blocks: the mixer core, a CML LO buffer
with resistor loads, a fully differential two-stage Miller OTA with continuous-time common-mode
feedback, and a beta-multiplier bias with its start-up circuit. The mixer core and the LO buffer are
drawn together as one cell, rf_core, the OTA with its feedback network as another, if_amp, and the
bias cell as a third. T1 and the source coil are lumped models with a coupling of 0.8 and a Q of
8, and stay outside the drawn cells.

::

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

RF drives the common gates of the pair M1/M2, and the differential LO drives the two sources through
C_lo. T1 feeds the inverted RF into the centre tap of the source coil, so the gate-source swing and the
effective transconductance of the pair are boosted. The LO buffer's tail is about 2.4 times the
core's (7.3 mA against 3.0 mA at tt in runs/oppoint.txt, make oppoint), because its output current,
not its voltage swing, must steer the tail current between M1 and M2. The LO cancels at the RF port by the symmetry of the pair, C_lo and R_L. The differential
drain current is filtered by R_D and C_D and converted to the IF voltage by the OTA with its feedback
network. The gate bias v_g comes from a replica at the pair's current density, so the tail tracks the
threshold voltage.

The IP has no logic and nothing is clocked. There is no trim or calibration, so every figure is
untrimmed. A static pin pd powers the whole chain down (see "Power-down").

Ports of mixer_top
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - rf_in
     - input
     - single-ended RF, 2.40 to 2.48 GHz, 50 ohm source, DC grounded through the T1 primary
   * - lo_p, lo_n
     - input
     - differential LO, AC coupled on chip
   * - if_p, if_n
     - output
     - differential IF, common mode near vdd/2, for 10 kohm in parallel with 2 pF between if_p and if_n
   * - ib_sel1, ib_sel0
     - static input
     - bias code, tied to vdd or vss (see "Bias codes")
   * - pd
     - static input
     - power-down, tied to vdd (powered down) or vss (on)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - RF band
     - 2.40 to 2.48 GHz, from a 50 ohm source
   * - LO drive
     - 0 dBm available in total from two antiphase 50 ohm sources, each of 0.447 V EMF amplitude
       (v_lo), at 2.400 GHz for the rows
   * - IF load
     - 10 kohm in parallel with 2 pF, differential
   * - Bias code
     - ib_sel = 10 for every row, except the rows at 1.71 V with ib_sel = 11

An LO power of P dBm sets v_lo = 0.447 V times 10^(P/20). The rows at "LO 3 dB weak" and "LO 3 dB
strong" run at v_lo = 0.3165 V and 0.631 V. The LO power range below is the span over which the
specification's conversion gain and IIP3 limits hold at every corner in the LO power sweep on the
extracted core.

.. include:: datasheet_rows.rst
   :start-after: .. part lo_range
   :end-before: .. part compression

The rows are judged at four corners, which signoff/mixer.limits.toml locks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 C
     - low

Bias codes
----------

ib_sel1 and ib_sel0 are static pins that switch mirror legs of the bias cell through transmission
gates. The core tail, the LO tail and the v_g replica are scaled together, so the ratio of the LO tail
to the core tail is kept at every code. The OTA's current and the beta multiplier's reference are
not switched.

.. list-table::
   :header-rows: 1

   * - ib_sel1, ib_sel0
     - Core and LO tails, percent of nominal
   * - 00
     - 70
   * - 01
     - 85
   * - 10
     - 100 (default, every row)
   * - 11
     - 115

The percentages are the widths of the switched mirror legs in xschem/bias.sch. Only the rows
``lo_drain_headroom_code11`` and ``conversion_gain_code11`` run at a code other than 10. The codes
trade supply power for IIP3, while the conversion gain stays within about 0.2 dB at tt. The table
below gives each code's supply power, conversion gain and two-tone IIP3 at tt and at the worst of the
four corners, on the extracted chain, so that an integrator can pick a code.

.. include:: datasheet_rows.rst
   :start-after: .. part modes
   :end-before: .. part lo_range

Supply current per block
------------------------

Each block is fed from its own supply in the testbench benches/supply_split.sp, which places the
blocks of mixer_top with their wire loads and drives them as the chain bench does (LO at 0 dBm, an RF
tone of -30 dBm at 2.42 GHz). The currents are averages from 50 to 100 ns on the schematic. The mixer
core and the LO buffer share the one vdd pin of rf_core. The LO buffer's figure is the average drain
current of its tail sink, which carries all that the LO buffer draws, and the mixer core's is the rest
of the rf_core current. The mixer core's figure includes the current that the drains pass through R_in
and R_F into the OTA outputs. The reference currents of the core, LO and OTA mirrors are counted in the
bias cell's figure. The total is checked against supply_mw of the chain in runs/oppoint.txt (make
oppoint) at each corner.

.. include:: datasheet_rows.rst
   :start-after: .. part supply
   :end-before: .. part pins

Rows
----

.. include:: datasheet_rows.rst
   :start-after: .. part rows
   :end-before: .. part end

The model
---------

model/mixer_model.sv is a real-number SystemVerilog model, simulated in Icarus. Its input v is the
incident wave v_s/2 of the 50 ohm source, so that gain and IIP3 are referred to available power as
the rows are. s is a steering waveform at f_LO whose fundamental amplitude is 2.

::

    i_c(t)   = g_c * s(t) * (v(t) + a3 * v(t)^3)
    v_x      = Z_T(f) * i_c,  Z_T(f) = z_t / ((1 + j f / f_p) (1 + j f / f_p2))
    v_if     = v_x + b3 * v_x^3
    v_rf_lo  = v_lo * 10^(-isolation_db / 20)

With the front end alone, ``CG = 20 log10(g_c z_t)`` and ``IIP3 = A^2 / (2 x 50 ohm)``, where
``A = 2 sqrt(1 / (3 |a3|))`` is the amplitude of v at the intercept. Each pole is applied as the
step-invariant map at the simulation's sample rate of 64 samples a LO period. Z_T(f) carries the
whole conversion's roll-off across the band, not the IF amplifier's alone, and f_p2 is 1e12 Hz
where one pole fits (doc/notes/model_pole.rst).

Every parameter comes from block testbenches at the same corner as the row, never from the chain's
own figures.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Parameter
     - Meaning
     - Source
   * - g_c, a3
     - transconductance of the core to the drain pins and its third-order term
     - benches/model_core.sp: rf_core with the passives and the real bias cell, drain pins loaded by
       R_in into a bench source at the OTA's input common mode. Two tones at 2.42 and 2.43 GHz, each
       level run with the RF sign flipped, read as the differential current through R_in against
       v_s/2. The levels follow the core's own intercept: a first level at -15 dBm a tone, then a
       pair 5 dB apart on a 2.5 dB grid with the upper level at most 18 dB under the intercept and
       at most -10 dBm, at a 4 ps step (doc/notes/model_core_floor.rst).
   * - z_t, f_p, f_p2
     - transimpedance from the drain pins and the poles of the whole conversion
     - benches/model_if.sp: if_ota with if_feedback and the IF load, driven at the drain pins by a
       differential current through R_D in parallel with C_D as in the core, small-signal sweep,
       referred to the pin current that the core fit reads; benches/model_band.sp: g_c at four -40
       dBm tones from LO + 20 to LO + 80 MHz with the LO fixed. One or two real poles are fitted to
       ``|Z_T(f)| g_c(f) / g_c(20 MHz)``.
   * - b3
     - third-order term of the IF amplifier
     - benches/model_if.sp, two tones at 20 and 30 MHz whose output levels follow the measured
       transimpedance, with a settling time of 20 time constants of the drive's -3 dB point and a
       check that every bin holds between two windows (doc/notes/model_if_fit.rst)
   * - isolation_db
     - LO leak back to the RF port
     - benches/model_core.sp, the f_LO power delivered into the 50 ohm at rf_in

The model bench is the command bench ``model`` of signoff/mixer.toml (benches/model.tcl). It runs
the two block decks on the netlists of the sign-off, so it sees the extracted core, fits the
parameters, and then drives the model with a 20 MHz conversion tone and with the specification's two
tones. It prints model.cg_db and model.iip3_dbm, measured on the model's own output by the project's
measurement library, the model's gain at if_band's five tones and its bandwidth, together with the
fitted parameters. A failed fit or simulation ends the bench
with an error, so the row has no figure.

The sign-off run of signoff/mixer.toml kept in runs/signoff_table.md (make test, run by .ci/run on a
clean clone of 5950861) gave these model figures, read from the model bench's own output at each corner
(build/signoff/mixer/spec/model/CORNER/command.log of that run), beside the extracted transistors of
the same run (chain, two_tone and if_band):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain, dB
     - Transistor gain, dB
     - Model IIP3, dBm
     - Transistor IIP3, dBm
     - Model less transistors, dB
     - Core alone, from a3, dBm
     - Model bandwidth, MHz
     - Transistor bandwidth, MHz
   * - tt
     - 12.29
     - 12.30
     - +6.99
     - +7.25
     - -0.26
     - +8.38
     - 80 (bound)
     - 80 (bound)
   * - ss_cold
     - 13.25
     - 13.24
     - +5.08
     - +5.60
     - -0.53
     - +7.01
     - 66.3
     - 69.4
   * - ss_hot
     - 13.19
     - 13.20
     - +6.15
     - +6.74
     - -0.59
     - +8.29
     - 63.1
     - 64.9
   * - ff_hot
     - 10.11
     - 10.17
     - +8.50
     - +8.54
     - -0.04
     - +9.36
     - 80 (bound)
     - 80 (bound)

The model's IIP3 lies 0.04 to 0.59 dB below the two-tone run of the whole chain, because b3 takes
the sign of a3 where the amplifier's IM3 lies near quadrature to its fundamentals, which adds the two
terms and is the pessimistic choice. A bandwidth of 80 MHz is a lower bound: every tone up to 80 MHz
lies within 3 dB. At tt the model's gain at if_band's five tones lies within 0.18 dB of the
transistors' (goals model_band_error_5mhz_db to model_band_error_80mhz_db: 0.07, 0.02, 0.16, 0.17
and 0.06 dB). The planted fault rf_decimal_slip, R_F ten times too long in the schematic and the
layout alike, took the model's IIP3 at tt to -3.06 dBm in the same run (row iip3_model_tt). On a
patched copy at tt of the tree before the LO drive and the bias cell changed (signoff sim of the model bench), its fit held every slope in band: the core's IM3
at 3.04 and 3.08, the amplifier's at 3.01 and 3.01, the model's at 2.99, and every fundamental
slope within 0.96 to 1.00.

The model's gain is held within 1 dB of the extracted transistors at tt by the goal
model_gain_error_db. The difference columns of the rows ``function_typical`` and
``iip3_chain_corners`` give the model minus the extracted transistors for gain at tt and for IIP3 at
every corner.

The model has no LO-power input, and a pure cubic fixes the 1 dB compression point at IIP3 - 9.6 dB.
The LO power range above and the compression below therefore come from transistor runs on the
extracted cells, runs/lo_power.txt (make lo_power) and runs/compression.txt (make compression). The
model serves the long records that need its speed, such as output and IM3 against input power over a
fine grid at every corner (runs/model_sweep.txt, make model_sweep).

.. include:: datasheet_rows.rst
   :start-after: .. part compression
   :end-before: .. part supply

The drawn cells
---------------

rf_core (mixer_core and lo_buffer) is drawn in Magic by layout/rf_core.tcl (make layout) from the
kit's device generators. M1/M2 form a common-centroid row of separate diffusion islands, R_D and R_L
are interdigitated with end dummies, and every large capacitor is an array of equal MIM units. The two
C_lo, the LO routes and the drain routes are mirror images about the core's axis. Every port is
labelled on metal in the top cell. T1, the source coil and the IF amplifier are outside the cell.

.. include:: datasheet_rows.rst
   :start-after: .. part pins
   :end-before: .. part pins_if_amp

if_amp (if_ota with its feedback network R_in, R_F and C_F) is drawn by layout/if_amp.tcl in the
same way. The input pair forms a common-centroid row with dummies and a guard ring, the PMOS loads
and the CMFB pair are interdigitated, and the two halves of the feedback network, the Miller
capacitors and the nulling resistors are mirror images about the cell's axis. The OTA outputs and the
feedback ends are separate ports, joined at mixer_top, and the CMFB control is a port, so that the
loop bench can break both loops at ports. Every poly resistor of the cell is one of the kit's drawn
widths (doc/notes/if_amp_resistor_widths.rst). The cell's own configuration, signoff/if_amp.toml,
judges its phase margins alone with its neighbours as ideal elements at each corner's values
(runs/signoff_table_if_amp.md).

.. include:: datasheet_rows.rst
   :start-after: .. part pins_if_amp
   :end-before: .. part pins_bias

The bias cell is drawn by layout/bias.tcl in the same way. One PMOS row spans the cell and holds
MP1, MP2 and every mirror leg (core, LO, OTA, replica and the code legs), so that they share the
row's gradients. The beta multiplier's 1:4 pair MN1/MN2 is a common-centroid row with end dummies,
and the reference resistor lies between dummies. The start-up, the power-down switches, the
dividers of v_cm_lo and v_cm_if and the MIM units of v_cm_if's capacitor stand in rows of their own
below the mirror row, in two columns either side of a channel of metal4 tracks, apart from the loop.
Two pins beyond those of the schematic's function carry currents that the benches read: vss_start,
the source of the start-up device, and vss_ref, the foot of the reference resistor. Both are joined
to vss at mixer_top (doc/notes/bias_start_ports.rst). The cell's own configuration,
signoff/bias.toml, judges its start-up alone, each current output into a bench voltage source at its
mirror diode's V_GS at the corner (runs/signoff_table_bias.md).

.. include:: datasheet_rows.rst
   :start-after: .. part pins_bias
   :end-before: .. part noise

All three cells are extracted with capacitance only. The chain simulates each extraction with the parallel
fingers of every transistor merged into one device of the total width and finger count (make
extracted, scripts/merge_fingers.tcl), which signoff matches to the schematic before it simulates
it (doc/notes/if_amp_extracted_cost.rst).

Power-down
----------

pd = 1 powers the chain down. The bias cell then pulls the beta multiplier's PMOS gates to vdd and its
NMOS gates to vss, switches off the start-up's pull-up, opens the v_cm_lo divider at its top and the
v_cm_if divider at its foot, and pulls i_core, i_lo, i_ota, v_g and v_cm_lo to vss, so every tail,
mirror and replica carries no current. v_cm_if rests at vdd, where the IF outputs rest with the OTA
off, so a release does not drive the output common mode across the rail
(doc/notes/pd_cm_if_rest.rst). The IF outputs have no clamp. Releasing pd is a start-up from zero
with the supply up.

The supply current in power-down is taken from a transient with the LO running at 0 dBm, pd rising
at 20 ns and the current averaged over whole LO periods from 150 to 250 ns (benches/pd_current.sp),
and is an upper bound, because floating nodes are still discharging there
(doc/notes/pd_current_settling.rst). The wake-up time is the latest time after pd falls at which a
reference current, v_g, v_cm_lo, v_cm_if, a drain or the IF output common mode is last outside 1 %
of its on value, worst over three releases (benches/pd_wake.sp). From the sign-off run
(runs/signoff_values.csv, and the post scripts' logs of the same run for each release):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current in power-down, uA
     - LO-to-RF isolation in power-down, dB
     - Wake-up, us
     - Start-up ratio after each release
   * - tt
     - 0.159
     - 85.0
     - 4.21
     - 1.000, 1.000, 1.000
   * - ss_cold
     - 0.127
     - 83.6
     - 5.01
     - 1.000, 1.000, 1.000
   * - ss_hot
     - 0.308
     - 83.2
     - 5.32
     - 1.000, 1.000, 1.000
   * - ff_hot
     - 0.529
     - 86.9
     - 3.44
     - 1.000, 1.000, 1.000

v_cm_lo is the last node to settle after every release at every corner (the post script's notes in
the same run).

Isolation
---------

The extraction of rf_core is capacitance only. It has no substrate path and no wire resistance, so
the extracted LO-to-RF isolation is on the optimistic side. On the schematic the isolation without
mismatch is set by the symmetry of the netlist alone. The row ``lo_rf_isolation_mismatch``, over 20
fixed-seed mismatch samples, is therefore the telling one. The drawn core alone with the lumped
passives is judged in the sign-off run of signoff/rf_core.toml (make record,
runs/signoff_table_rf_core.md).

Noise figure
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure
below is an estimate from .noise with the LO stopped at eight points of its cycle, and is not a
measured or a periodic figure (make noise, runs/noise.txt, doc/notes/noise_estimate.rst). At each
point the sources s_p and s_n are held at the LO's swing there and the drains at their mean over the
cycle. The IF amplifier, the pair and every device on the drains are counted from a .noise at 20 MHz,
averaged over the cycle. Every other device, the source's own 50 ohm among them, is counted from a
.noise at 2.42 GHz and at its image at 2.38 GHz, referred to the source EMF and carried down by the
conversion gain of the chain bench at the same corner. No noise is folded from LO harmonics beyond
what these two frequencies give, and no correlation across the cycle is kept. SSB counts the signal
in one sideband and the source noise in both, DSB the signal in both. The arithmetic reads 6.02 dB
DSB on a matched 6 dB pad, and the kit's poly resistors at every drawn width give 4kTR in .noise at
every corner (runs/noise.txt).

.. include:: datasheet_rows.rst
   :start-after: .. part noise
   :end-before: .. part rows

Plots
-----

.. figure:: plots/if_band.png

   IF response at the four corners on the extracted core, from the sign-off run of make record, drawn
   by make plots.

.. figure:: plots/lo_power.png

   Conversion gain and IIP3 against LO power at every corner on the extracted core, from
   runs/lo_power.txt (make lo_power), drawn by make plots.

.. figure:: plots/model_sweep.png

   Output fundamental and IM3 against input power from the model, with the transistor two-tone points
   beside it, from runs/model_sweep.txt (make model_sweep), drawn by make plots.

.. figure:: plots/rf_core_layout.png

   rf_core, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout.

.. figure:: plots/if_amp_layout.png

   if_amp, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout.

.. figure:: plots/bias_layout.png

   The bias cell, drawn by scripts/layout_png.py (make layout_png) from the GDS of make layout.
