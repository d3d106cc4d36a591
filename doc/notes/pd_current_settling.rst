Power-down current still falling after 100 ns
=============================================

The first pd_current deck raised pd at 20 ns and averaged the supply current from 100 to 150 ns.
At tt the mean was 0.286 uA over the first half of that window and 0.125 uA over the second, so the
figure was read on a falling slope. A copy of the run that saved the nodes showed three causes:

- v_cm_if is pulled to vdd in about 90 ns and charges its 2 pF from vdd.
- The OTA's outputs rise to vdd through R_F, R_in and R_D within 20 ns and couple the stage-1 outputs
  about 40 mV above vdd through the Miller capacitors, and that charge returns to vdd slowly.
- The OTA's input-pair tail and CMFB tail, which float in power-down, charge from vdd through devices
  in subthreshold, a current that falls roughly as 1/t.

A run to 400 ns at a 10 ps step, which matched the 5 ps run within 0.1 percent, gave means of 77 nA
from 150 to 175 ns, 28 nA from 300 to 325 ns and 22 nA from 375 to 400 ns. The bench now runs at
10 ps and averages from 150 to 250 ns, and it reports the larger of the two halves of that window,
so its figure bounds the current at later times from above.
