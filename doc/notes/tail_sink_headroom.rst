Tail sinks near triode at high current
======================================

The LO tail sink MT stood on the common source of the CML pair, with the pair's gate common mode at
0.667 vdd. At the highest-current crossing (ss, 85 C, low resistance, 1.71 V) the LO tail carried
8.6 mA and MT sat 66 mV below its V_dsat, and even at ss_hot it kept only 37 mV above it.

The gate common mode v_cm_lo now comes from 9 of the 12 divider units (0.75 vdd), which lifts the LO
tail by about 140 mV, and MT has 192 units of MD for the 9 mA tail, which holds its V_dsat down. The
n-diffusion reference keeps the LO tail at 11.4 mA at that crossing.

Narrowing M1/M2 raised their V_gs while v_g stayed where the replica put it, so the core tail node
fell, and on a copy of the netlists the core sink kept only 26 mV above V_dsat at the hot,
low-resistance crossings. The replica MREP was cut from 5 um to 2 um, so it runs at the pair's density.

In the oppoint bench every tail sink (core, LO, OTA input and CMFB) is at least 55 mV above V_dsat at
every corner of the sign-off, at 1.71 V with ib_sel = 11, and at the highest-current crossing. The
least is the CMFB tail at ss, 85 C and low resistance with ib_sel = 11.
