Reference source pulled below vss on entering power-down
========================================================

The first power-down switch on ng was a 1 um NMOS of 0.67 kohm. In pd_current at tt the transient
stopped 6.9 ns into the 10 ns edge of pd with ``Timestep too small`` at xbias.ng, and with a 2 ns
edge it stopped in the same way at 21.8 ns. Gear integration did not move the failure. A copy of the
run that saved the bias nodes showed ng falling by 0.2 V within 2 ns while pg had risen by less than
0.1 V, and nr, the source of MN2 on the n-diffusion reference resistor, driven by MN2's gate
capacitance from +58 mV to -60 mV and still falling when the step collapsed. The kit models that
resistor with junction diodes to the substrate whose IKR it disables, which is the likely seat of
the failure. That was not traced further.

MPDNG is now 0.42 um wide and 8 um long, so ng falls over some 100 ns, after pg has already cut the
loop's current, and nr follows it through RREF. pd_current runs through the edge at every corner.
