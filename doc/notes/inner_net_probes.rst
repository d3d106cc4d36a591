Probes inside the drawn core
============================

Once rf_core was simulated from its extraction, every device probe inside it was void, because the
extracted devices are renumbered. chain read the drain currents of M1 and M2 for its budget terms, so
the first run on the extracted core lost cg_db and supply_mw with them. The budget terms, the pair's
overdrive and the tail-sink margins now come from ``make oppoint`` on the schematic (runs/oppoint.txt),
and chain reads only nets of mixer_top and currents of its own sources.

The LO drain headroom is a net figure, but chain reached it as v(xdut.xrf.xlo.lo_dn), through the
mixer_top instance. signoff rewrites an inner-net probe of a drawn cell to its extracted name
(xrf.xlo_lo_dn) only for an instance at the top of the deck, so the probe through mixer_top was not
rewritten and the two headroom rows were not measured. The figure now comes from lo_headroom, a short
bench that places the blocks of mixer_top at the top of the deck with the LO running.
