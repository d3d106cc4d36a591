Start-up figures through the bias cell's ports
==============================================

Once the bias cell is simulated from its extraction, its devices are renumbered and its inner nets
renamed, so bias_start can no longer read the reference and start-up currents at MN2 and MST, nor
hold pg and ng with .ic for its forced-on run. The cell therefore has two more vss pins, joined to vss
in mixer_top: vss_start, the source of the start-up device MST, and vss_ref, the foot of the
reference resistor. Both are n+ regions inside the substrate's p+ rings, so neither taps the
substrate.

bias_start and bias_ramp place the cell with a bench source on each pin. The reference current is read
through the source at vss_ref and the start-up current through the one at vss_start. The forced-on
run starts with the supply up and vss_ref held 0.8 V below vss for its first 200 ns, which turns MN2
on whatever the start-up does. The zero-state run holds pd high, which clamps pg to vdd and ng to
vss.

A start-up that never acts leaves the reference at leakage level (some 5 pA), where the 0.2 % settling
check and the start-up device's current (3.4 pA with its drain on ng) both refused the run, so the
faults startup_wrong_branch and startup_held_off failed their rows without a figure. A ramp that ends
under 1 % of the forced run now prints its ratio with a note, and the checks apply to started runs
only. At tt (signoff sim, extracted chain) the ramps of startup_wrong_branch end at ratios of at most
2.3e-7, and those of startup_held_off (signoff run signoff/bias.toml) at most 1.2e-4.
