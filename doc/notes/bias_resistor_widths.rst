Poly resistors of the bias cell at drawn widths
===============================================

The v_cm_lo and v_cm_if dividers were 24 generic res_high_po legs 0.35 um wide and the replica's
resistor a generic device 1 um wide. They are now the kit's sized devices, res_high_po_0p35 for the
dividers and res_high_po_1p41 for the replica, and the 2 pF capacitor on v_cm_if, 31 um a side, is
four units of 15.5 um.

Fitted with the kit's sky130.lib.spice, the sized 0.35 um device is 12 % above the generic one, and
the divider legs first came out at 26.7 um. On the combined models that the sign-off simulates, the
sized device is the generic one at its drawn width, so those legs were 11 % low. The lengths were
fitted again under the header of a sign-off run at tt. The dividers keep 30 um. The replica's
resistor is 19.2 um, which matches the old 4.70 kohm within 0.4 % at tt, ss_hot and ff_hot:

======== ============== ==============
Corner   old (kohm)     new (kohm)
======== ============== ==============
tt       4.700          4.698
ss_hot   5.455          5.476
ff_hot   4.184          4.171
======== ============== ==============
