LO buffer tail sink in triode
=============================

The first LO buffer took its gate common mode from a tap of the bias divider at 0.58 vdd. The CML pair's
common source then sat too close to ground for the tail sink MT, which fell into triode, so the LO tail
current and with it the current delivered into the sources dropped with the supply and at the slow
corners.

The tap was moved to 8/12 of vdd (0.667 vdd). The chain bench now prints the LO tail voltage in its
operating-point line: 0.32 V at tt and 0.25 V at ff_hot with 1.71 V and ib_sel = 11, where the gain
still holds (conversion_gain_code11).
