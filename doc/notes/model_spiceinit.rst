Model bench lost the sign-off's ngspice settings
================================================

The first runs of the model bench (``signoff sim signoff/mixer.toml model`` at the four corners)
stopped at ss_cold and ss_hot before the operating point. BSIM4's parameter check rejected a bin of
the bias cell's PMOS (``Pclm is not positive`` for xbias.xmsp, and a negative Nfactor on xbias.xmlo1),
so no table was written and the bench exited non-zero. The same bias cell runs at those corners in
every deck of the sign-off.

Cause: benches/model.tcl wrote a .spiceinit into its run folder with ``set num_threads=1``. ngspice
reads that file in place of the one in SPICE_USERINIT_DIR, which the sign-off writes for every run
with the kit's compatibility mode (``ngbehavior=hsa``), ``ng_nomodcheck`` and the configuration's
``[spice] init`` lines. Without them the model check stops the run at the slow corners.

Fix: the bench writes no .spiceinit, deletes a stale one in its folder, and exits with an error when
SPICE_USERINIT_DIR holds none, so its decks run with the same settings as the sign-off's own decks.
