LO drains under 0.9 V at slow, hot and code 11
==============================================

With the beta multiplier's resistor moved to n diffusion, the reference current rises with temperature
at the slow corner instead of falling, while R_L keeps its high poly resistance there. At ss_hot with
1.71 V and ib_sel = 11 the LO tail carried 10.4 mA through the 143 ohm loads, and the drains averaged
0.850 V (``make oppoint``), under the 0.9 V rule. The rows at code 11 were at ff_hot alone, where the
drop had been largest on the first circuit, so no row saw it.

R_L is now two 259 ohm legs a side (130 ohm), which holds the drains at 0.92 V there for 0.1 to 0.3 dB
of gain, and the code-11 rows run at ss_hot and ff_hot (runs/margin.txt, label as_designed).
