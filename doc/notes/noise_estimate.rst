Noise figure estimate
=====================

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise
figure of the mixer is an estimate from .noise runs with the LO stopped at points of its cycle.
``make noise`` (scripts/noise.tcl, benches noise_lo.sp, noise_states.sp and noise_poly.sp) writes it
to runs/noise.txt for tt, ss_cold, ss_hot and ff_hot on the netlists of signoff/mixer.toml, with
rf_core, if_amp and the bias cell extracted. Every probe of the benches is a net of
mixer_top, so the extracted cells serve as they are.

Frozen states
-------------

The LO cannot be stopped through its own pins. The buffer's input is AC-coupled (C_AC with R_T to
v_cm_lo) and its outputs reach the pair's sources through C_lo, while the source coil shorts s_p to
s_n at DC. A DC level at lo_p and lo_n therefore moves nothing behind the coupling capacitors.

The state is set where it acts, at the pair's sources. noise_lo runs the LO alone for 25 ns and
scripts/noise.tcl takes the DC level and the fundamental of v(s_p) and v(s_n) over the last 10 ns.
noise_states then holds s_p and s_n through 1 H chokes at those levels at eight phases of the cycle
(22.5, 67.5, ... 337.5 degrees), with equal weights, and sets the 50 ohm LO sources to the same
point of their sine. The chokes pass nothing at 20 MHz or 2.4 GHz, so every small-signal path of the
chain is left as it is. The DC current that they drive through the coil does not flow in the real
circuit, and the coil's resistors make only thermal noise, which it does not change.

The drains are held the same way at their mean over the cycle, also from noise_lo. C_D and the IF
amplifier's loop keep them there in the running circuit, where they move little at the LO rate. Left
free, each frozen state steers most of the tail current into one drain, which moved d_p from 0.61
to 1.67 V over the cycle on the schematic at tt and put the IF amplifier far from its operating
point. The amplifier's bias devices then made most of the drain side's noise at the IF.

Sources and their paths
-----------------------

ngspice reports the density of every device at the output, and the devices fall in two groups.

The drain side is the IF amplifier and every device with a terminal on d_p or d_n: the pair M1/M2
and the drain loads R_D. Its noise is made after the switching or, for the pair, by the switches
themselves, so it reaches the IF directly. The .noise at 20 MHz (output v(if_p) - v(if_n)) gives its
density at the output in each state, and the states are averaged.

The RF side is every other device of the chain: T1 and the coil losses, R_G, the tail sinks, the bias
cell, the LO buffer and the LO's 50 ohm sources. Their noise enters as current in the pair and is
converted like the signal. The .noise at 2.42 GHz and at the image, 2.38 GHz (output v(d_p) - v(d_n),
input the RF source) gives their density at the drains and the power gain from the source EMF there.
Averaged over the states, their ratio is the RF side's density referred to the EMF. The ratio of the
averages is used rather than the average of the ratios, because a state that steers no signal to the
drains still passes noise there. The conversion gain cg_db of the chain bench at the same corner
carries it to the IF.

The source's own density, referred the same way, must give 4kTR at the run's temperature within
2 %, which checks the referral at every corner. The bench's 10 kohm IF load is not counted.

With G = 10^(cg_db/20) / 2, the voltage gain from the EMF to v_if, and N_s = 4 k 290 K 50 ohm::

    N_out = N_IF + G^2 (S_RF,upper + S_RF,lower) + 2 G^2 N_s
    F_DSB = N_out / (2 G^2 N_s)
    F_SSB = N_out / (G^2 N_s) = 2 F_DSB

The arithmetic (measure::cycle_states, cycle_average, input_referred, mixer_noise_figure,
noise_devices and noise_split) is tested in tests/noise.test, together with the grouping of the
devices from the netlist.

Approximations
--------------

- Noise folded from harmonics of the LO is counted only as far as it is computed. The RF side is
  taken at the RF and its image, so noise near 3 f_LO +/- f_IF and above is not counted. The drain
  side's white noise is averaged as it is at 20 MHz.
- No correlation across the cycle. The densities of the frozen states are added as powers, as for
  noise that is uncorrelated from one part of the cycle to the next.
- The frozen states are averaged in time. Each state is a small-signal circuit held at one point of a
  2.4 GHz cycle, and the averages are taken as if the circuit settled at each.
- The RF side's own noise at 20 MHz is left out. It reaches the IF through the DC term of the
  switching, which is zero in the balanced pair. A first run that averaged the RF side's 20 MHz
  density as power read 33.1 dB DSB at tt on the schematic, most of it the noise of the core tail's
  reference device, which each unbalanced state steers to one drain and the balanced switching cancels.
- The source's noise at the image is counted in SSB, as with no image filter ahead of the mixer, and
  the conversion gain at the image is taken equal to that at 2.42 GHz, which the chain bench measures.
- The LO buffer stays balanced in every state, because its input coupling stops the DC level. Its
  noise reaches the pair as that of a balanced buffer.
- The drains sit at their mean in every state, so the IF amplifier and the drain loads are taken at
  one operating point, and the LO-rate ripple on the drains is left out.
- Mismatch is not simulated.

Checks
------

A matched 6 dB T pad between 50 ohm ends at 290 K (tests/cases/noise_attenuator.sp), taken through
the same arithmetic with two equal states, reads 6.02 dB DSB and 9.03 dB SSB, its loss and the loss
with the image's source noise (tests/noise.test, attenuator-1.1).

noise_poly loads a noiseless 1 kohm with each drawn width of res_high_po (0.35 to 5.73 um, l = 10 um)
and compares the density at 20 MHz with 4kTR, R being read from the gain of the same analysis. Every
width at every corner gives a ratio of 1.0000 (runs/noise.txt).

Results
-------

make noise at commit 102b709 (runs/noise.txt), extracted rf_core, if_amp and bias with the LO tail
at 152 units, ib_sel = 10, LO at 0 dBm:

.. list-table::
   :header-rows: 1

   * - Corner
     - SSB, dB
     - DSB, dB
     - cg_db
     - RF side's share of the output noise
   * - tt
     - 22.69
     - 19.68
     - 12.30
     - 0.49
   * - ss_cold
     - 21.43
     - 18.42
     - 13.24
     - 0.55
   * - ss_hot
     - 23.68
     - 20.67
     - 13.20
     - 0.53
   * - ff_hot
     - 24.54
     - 21.53
     - 10.17
     - 0.38

On the tree of commit c97ff0a, with the 192-unit LO tail and the schematic bias, the same target read
22.77, 21.53, 23.59 and 24.74 dB SSB, so the lower LO tail and the drawn bias moved the estimate by
at most 0.2 dB.

The highest figure is at ff_hot, where the gain is lowest. On the drain side the IF amplifier's input
pair and its input and feedback resistors make the most noise, ahead of M1/M2. On the RF side the LO
buffer's tail and pair and the core's tail sink lead. Both were read device by device from a run of
scripts/noise.tcl --schematic on the tree of commit c97ff0a at tt, where the devices keep the names
of the schematics. That run read 23.02, 21.43, 23.70 and 25.51 dB SSB at tt, ss_cold, ss_hot and
ff_hot.
