IF OTA common-mode latch
========================

The first IF OTA latched its outputs to a rail at start-up. Its common-mode loop had a second path
through the feedback network: the outputs feed R_F back to the OTA inputs, and a stage-1 load with a
high common-mode gain turned that path into positive feedback larger than the CMFB loop could hold.

Each stage-1 load now takes its gate from the two stage-1 outputs through 38 kohm resistors, so the load acts as
a diode for the common mode and the gain around the R_F path stays below one. The CMFB loop then sets
the output common mode alone. The ota_loop bench prints both loop margins at every corner.
