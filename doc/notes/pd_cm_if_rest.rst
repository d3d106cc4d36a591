Where v_cm_if rests in power-down
=================================

In power-down the OTA is off, so its outputs and inputs rest at vdd through R_F, R_in and R_D. A
v_cm_if divider opened at its top would leave v_cm_if at 0 V, and each release would then drive the
output common mode from vdd towards 0 V until v_cm_if has risen, the kind of excursion through the
R_F path that latched the first OTA (ota_cm_latch.rst).

The v_cm_if divider is opened at its foot instead, and MPDCMIF holds v_cm_if at vdd, where the
outputs rest. Both choices were run in pd_wake at ss_hot, the second on a copy of the netlist with
the divider opened at its top and no pull-up:

================================  ===================  ===================
after a release, ss_hot           v_cm_if at vdd       v_cm_if at 0 V
================================  ===================  ===================
lowest IF output common mode      0.872 V (on value)   0.701 V
lowest drain voltage              1.048 V              0.999 V
drains within 1 percent           0.26 us              0.50 us
IF common mode within 1 percent   1.04 us              1.06 us
================================  ===================  ===================

With v_cm_if at vdd the output common mode falls to its on value without undershoot. v_cm_lo is the
last node within 1 percent in both cases (5.26 us).
