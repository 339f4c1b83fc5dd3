Trimmed gain spread of 2.7 dB
=============================

The first whole run of the conversion bench at every corner end gave a trimmed gain from 21.39 dB (ff, 85 C, 1.62 V) to 24.09 dB (ff, -20 C, 1.98 V), a spread of 2.70 dB against at most 2 dB. The code is chosen at 1.8 V and 27 C, so what is left after trim is the supply and temperature movement within one process corner. At a fixed code the gain falls by 1.0 to 1.8 dB from -20 to 85 C and rises by 0.6 to 1.2 dB from 1.62 to 1.98 V, against 1.0 and 0.3 dB in the plan's budget. The IF common mode stays above 0.82 V at ff, so headroom does not explain the supply term there.

Two causes are likely and neither is fixed yet. The reference current has no temperature coefficient, so gm of M1 at its moderate inversion falls as the temperature rises, and the load resistors rise by only about 5 percent to offset it. The LO buffer swings rail to rail, so the amplitude at the switch gates follows the supply, and with it the commutation gain and the time that both switches conduct, during which the pair's output conductance (1.4 mS a switch at the crossing) loads the IF. This is the first of the recorded attempts at the gain_spread_db row. The next one is a bias current that rises with temperature to hold gm of M1, and an LO amplitude at the gates that does not follow the supply.
