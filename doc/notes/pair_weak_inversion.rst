M1/M2 in weak inversion at the low-current crossings
====================================================

The first pair was 100 um wide and carried 1.5 mA a side at tt, so it worked at 63 mV of overdrive.
Its tail followed a beta multiplier on a poly resistor, whose current goes as 1/(mu R^2), so the
current was lowest where the mobility is highest and the resistance high. At ss_cold the pair sat at
34 mV, and at the fast, cold, high-resistance crossing below zero. Two-tone IIP3 was +1.2 dBm at
ss_cold with the LO at 0 dBm and +1.0 dBm with it 3 dB strong.

Three changes were needed. Each attempt is recorded in runs/margin.txt (``make margin`` for the tree,
and the attempts on netlist copies beside it):

- The reference resistor RREF is an n-diffusion resistor. Its temperature coefficient of about
  1400 ppm/K offsets most of the mobility's, and its corner spread is 10 percent against 14 for poly.
  MN1 and MN2 are eight times wider, so the loop works in moderate inversion and depends less on the
  mobility.
- M1/M2 are 40 um wide (eight 5 um fingers). The v_g replica MREP is 2 um wide, so it runs at the
  pair's density.
- A narrower pair needs more LO swing at its sources to steer the same current. The LO tail is 9 mA
  on the same R_L, which gives 1.5 times the swing, and R_F is 1.73 kohm.

The bias change alone (attempt 2) lifted IIP3 at ss_cold to +3.0 dBm with the LO 3 dB strong, on the
limit. The narrower pair alone (attempt 3) cut the gain at ff_hot to 6.9 dB, and with the LO 3 dB weak
to 4.5 dB. Together they give at least +5.4 dBm of IIP3 and 9.3 dB of gain (8.5 dB with the LO 3 dB
weak) at every corner of the sign-off.

The oppoint bench (``make oppoint``) now reads the core tail at 2.16 mA at ff, -40 C and high
resistance and at 3.83 mA at ss, 85 C and low resistance, the two ends of the crossings. The overdrive
is 125 mV at ss_cold and least at the fast, cold, high-resistance crossing, where the pair is in
moderate inversion at +25 mV. A narrower pair would cost gain at ff_hot, where the gain is lowest.
