Gain spread from the pair's conductance during the LO overlap
=============================================================

The second recorded attempt at the gain_spread_db row. The release 0.1 spread was decomposed at ff and code 0101, on the schematic, with the pair's drain currents probed by zero-volt sources and the LO buffer on a supply of its own or replaced by ideal 1.8 V square waves through 50 ohm (experiment decks, not part of the project).

* The differential load impedance stays at 1017 ohm from 1.62 to 1.98 V and rises 5 percent from -20 to 85 C, so the load does not cause the movement.
* Readings at two codes give the conductance that the pair puts across the IF outputs, averaged over the LO period: 155 uS at 1.98 V, 180 uS at 1.8 V and 213 uS at 1.62 V. It costs 1.3 to 1.7 dB at code 0101 and accounts for about half of the supply movement. Both switches conduct around each LO crossing, and at L 0.15 their output conductance at 0.2 to 0.3 V of drain-source voltage shunts the IF.
* The LO buffer's own supply moves the gain by only 0.2 dB, and ideal LO waveforms leave the temperature movement unchanged.
* The transconductor's RF current into a fixed TAIL voltage falls 1.4 dB from -20 to 85 C, because gm of M1 at its current falls 25 percent (moderate inversion). A larger Cc, a fixed VLO and a larger Ls change the movement by less than 0.2 dB each.

The switches moved to L 0.2 (96 fingers of 3.6 um, 69 um2 a switch, with the bias replicas at the same finger), which lowers the overlap conductance, and the load drop came down to the low end of its window to give the switches drain voltage at ss, 85 C and 1.62 V. On the schematic the trimmed gain then spans 21.87 to 23.65 dB over every corner end, a spread of 1.77 dB (signoff sim conversion at tt, ss and ff), and saturation_yield rose from 0.967 to 1.0 at both temperatures. L 0.25 gave less supply movement at ff but lost 1.5 dB at ss, 85 C and 1.62 V, where the switches leave saturation.

A bias current that rises 0.22 percent per kelvin halved the temperature movement at ff in the same experiment, but it raises the load drop at 85 C where the slow corner has no headroom left, and the reference current has no temperature coefficient, so it was not taken.
