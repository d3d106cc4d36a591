Settling, not the step, sets the IM3 floor of the chain
=======================================================

``make im3_sweep`` (runs/im3_sweep.txt) runs the two_tone deck of the chain and the model_core deck
of the core fit at tone powers from -35 to -10 dBm in 2.5 dB steps, at 2.5 and 5 ps, with the
settling and window of each bench. The sweep runs the 64 runs that decided how both benches choose
their levels: ff_hot with the LO 3 dB strong and tt, from -35 to -25 dBm and at -20, -15 and -10
dBm, both decks at both steps. The chain's runs at -15 and -10 dBm, and at -20 dBm at ff_hot, were
made with 50 ns of settling before two_tone moved to 20 ns, so the record lists them as runs with
other timing. The other 112 runs of the full grid (-22.5, -17.5 and -12.5 dBm at those setups, and
every level at ss_cold and at ff_hot with the LO at 0 dBm) are not run. They would take about 10
CPU-hours at the mean time of the runs that stand and could not change the method chosen below,
so the record states this scope in place of a partial count (``tclsh scripts/im3_sweep.tcl
--restate``, which rewrites only that paragraph, because the run folders are not kept).

Finding
-------

On pairs whose lower level is -30 dBm or less, the 10 MHz side, which carries the larger IM3, reads
IM3 slopes of 2.1 to 2.8 at 2.5 ps on both benches, and the 40 MHz side, whose IM3 lies in a partial
cancellation, 2.4 to 5.4. At 5 ps the slopes of those pairs scatter from 1.0 to 6.4. The slope
checks fail on at least one side of every such pair but one. A least-squares fit of the 10 MHz IM3
over its fundamental as c A^2 + f puts the floor f at -85 dBc (tt) and -90 dBc (ff_hot, LO strong)
on the chain and at -91 and -94 dBc on the core fit at 2.5 ps. Between 2.5 and 5 ps the odd IM3
bins change by -87 to -105 dBc at most levels, which is under the chain's floor, so the bend at
2.5 ps does not come from the step.

The chain's runs with 50 ns of settling were transformed again with the window moved earlier. The
odd IM3 bins then change against the 50 ns window by the amounts below (dBc of the fundamental,
10 MHz and 40 MHz sides). The change is the same at -20, -15 and -10 dBm and at both steps, so it
grows with the drive, as the floor does.

.. list-table::
   :header-rows: 1

   * - Window start
     - tt, -15 dBm
     - ff_hot, LO strong, -15 dBm
   * - 20 ns
     - -84.4, -83.8
     - -88.4, -87.4
   * - 30 ns
     - -96.6, -99.5
     - -97.8, -101.9
   * - 40 ns
     - -104.1, -105.4
     - -106.0, -107.5

After 20 ns the settling residue lies at the floor that the sweep shows, and after 30 ns it lies
12 dB lower. On the pair -15/-10 dBm, which the rule picks at both points, the window at 20 ns
raised the chain's IIP3 by 0.06 dB (tt, +8.43 to +8.49 dBm at 2.5 ps) and by 0.06 dB (ff_hot, LO
strong, +10.29 to +10.35 dBm). On the pair -20/-15 dBm at 2.5 ps it moved the 40 MHz side by 0.21 dB
at ff_hot with the LO strong. A window at 30 ns stayed within 0.07 dB of 50 ns on every side and
pair.

The 5 ps step leaves no smooth floor but single levels where the IM3 bins move by about -77 dBc
against 2.5 ps: -25 dBm at tt on both benches and -20 dBm on the core fit at ff_hot with the LO
strong. At tt the core fit's pair -25/-20 dBm then reads an IM3 slope of 2.40 at 5 ps against 2.99
at 2.5 ps. On the pair that the rule picks, -15/-10 dBm, the IM3 lies 36 to 53 dB under the
fundamental, and 5 ps held the IIP3 within 0.07 dB of 2.5 ps on both benches at both points.

The even part of the output at the IM3 bins grows with a slope near 2. At the chosen pair and
2.5 ps it lies 46 to 67 dB under the odd IM3 on the core fit and 34 to 53 dB under it on the chain
(runs with 50 ns of settling). At 5 ps it reads up to 22 dB higher on the core fit, so part of it
is the step's error. The sign flip removes it.

Fix
---

The chain's settling should be 30 ns, which lengthens each transient from 120 to 130 ns. The step
of 5 ps holds at the pair -15/-10 dBm at the two points run. A circuit whose intercept lies under
+8 dBm takes the pair -20/-15 dBm or lower, where the -77 dBc errors of 5 ps lie only 21 to 31 dB
under the IM3 of the lower level. That case is checked at the bench's own pair rather than by the
rest of the sweep. two_tone at ss_cold read 0.21 dB high at 5 ps against 2.5 ps, so its lower level
now steps at 4 ps (doc/notes/bench_time.rst), and the core fit at ss_cold holds within 0.11 dB on
its 2.5 dB grid at 4 ps (doc/notes/model_core_floor.rst).
