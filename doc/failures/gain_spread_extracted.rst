Gain spread on the extracted core
=================================

The second attempt met the gain spread on the schematic (1.77 dB) but not on the extracted core. The first whole signoff run on the drawn core gave a trimmed gain from 21.57 dB (ss, 85 C, 1.62 V) to 23.84 dB (ff, -20 C, 1.98 V), 2.27 dB against at most 2. The larger Cc that the drawn gate wiring asked for raised M1's current with the LO running, so the load drop rose to 0.86 V, and at ss, 85 C and 1.62 V the IF common mode came down to 0.69 V and the switches lost drain voltage again.

The third recorded attempt returned the load to 700 ohm (0.84 V of drop on the extracted core) and lowered RX from 2.6 to 2.2 kohm, which moves VLO and TAIL down by about 40 mV and gives that voltage to the switches. The conversion bench on the extracted core at ss and ff (signoff sim, every end of both corners) then spans 21.84 dB (ff, 85 C, 1.62 V) to 23.92 dB (ff, -20 C, 1.98 V), 2.08 dB, and saturation_yield stays at 1.0 at both temperatures with at least 0.12 V of margin on M1 and 0.20 V on the switches at 85 C. The fast corner alone now spans the whole 2.08 dB: its gain falls 1.5 dB from -20 to 85 C at 1.62 V, because gm of M1 at a fixed current falls about 25 percent over the range in moderate inversion and only about 0.6 of that reaches the gain through the degenerated input.

What is left is the temperature movement of M1's gm at a current with no temperature coefficient. The levers that were tried act too weakly (a larger Ls, a larger Cc, a fixed VLO) or collide with the slow corner's headroom at 85 C (a current that rises with temperature raises the load drop there). A constant-gm bias referred to a res_high_po resistor would cancel gm's and the load's temperature and process movement together, but it replaces the reference-current mirror of the specification, so it is left to a later release and the row stays pending with its best figure.
