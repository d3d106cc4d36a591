Trapezoidal ringing on the wake-up bench's reference currents
=============================================================

pd_wake reads i_core, i_lo and i_ota through zero-volt bench sources, which also carry the charging
current of the gate capacitance on those lines (the LO tail sink and the OTA's output sinks). With
the trapezoidal rule and a largest step of 20 ns, the currents alternated between successive time
points long after each release, i_lo between 49.51 and 49.98 uA at tt, so the post script's
0.2 percent settling check refused the run after the first release.

The deck now sets ``.options method=gear``, whose damping removes the point-to-point oscillation. The
three current ratios then print as 1 at tt. pd_current keeps the trapezoidal rule, because it reads
the supply current as a mean over whole LO periods.
