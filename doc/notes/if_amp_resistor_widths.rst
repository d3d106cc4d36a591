Poly resistors of the IF amplifier at drawn widths
==================================================

The IF amplifier's poly resistors were generic res_high_po devices 1 and 2 um wide, which the kit's
Magic generator does not draw. They are now the kit's sized devices: R_in, R_F and R_Z at 2.85 um,
R_G and R_S at 0.35 um. A sized device is a fixed end resistance in series with a body resistance per
micrometre, so each length was fitted from two lengths simulated at tt and compared with the old
device at its operating voltage.

The first fit was made with the kit's sky130.lib.spice at tt, where each sized device is a model of
its own. In the models of libs.tech/combined that signoff simulates, a sized device is the generic
one at the drawn width, and the first set gives the generic device 2 % less resistance and the
0.35 um device 10 % more than these, so on the sign-off's models the fitted R_in came out 2.3 % low and R_G and R_S
11 % low. The lengths were fitted again under the header of a sign-off run at tt. They are now 4.88 um
(R_in), 13.93 um (R_F), 4.78 um (R_Z), 38.59 um (R_G) and 23.9 um (R_S).

The sized devices spread differently over the corners. Values on the sign-off's models, old device
and new, in ohm (R_G and R_S in kohm):

======== =========== =========== =========== ============= =============
Corner   R_in        R_F         R_Z         R_G           R_S
======== =========== =========== =========== ============= =============
tt       699.0 699.1 1730 1730   687.6 687.7 39.36 39.36   24.74 24.74
ss_cold  771.9 772.4 1906 1908   759.4 759.8 43.06 42.13   27.07 26.49
ss_hot   809.7 813.5 2016 2022   796.4 800.1 45.79 44.77   28.78 28.14
ff_hot   618.1 617.5 1531 1529   608.0 607.4 35.06 35.87   22.04 22.55
======== =========== =========== =========== ============= =============

R_G and R_S, which set the common-mode path of the first stage and the CMFB sense, move about 2 %
less over the corners than before. The ratio R_F / R_in is unchanged within 0.3 % at every corner.
