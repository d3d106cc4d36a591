Start-up device left on after the bias widened
==============================================

MSX turns the start-up off once the NMOS gate line ng rises above its threshold. When MN1 and MN2 were
widened to put the beta multiplier in moderate inversion, ng settled closer to the threshold, and on a
copy of the netlists at fs and -40 C the 1 um MSX no longer pulled xs below the 1 uA of MSP. The
start-up device MST then kept 0.73 uA flowing into the reference, about 9 percent of it. MSX is now
4 um wide, and bias_start gives a current ratio of 1.000 after every ramp at each corner of the
sign-off and the crossings (``make crossings``).
