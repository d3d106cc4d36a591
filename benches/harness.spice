* the chain under test with its stimulus

.include ../spice/rf_core.spice
.include ../spice/if_amp.spice
.include ../spice/mixer_top.spice
.include sources.spice
