LO buffer stops switching below 0.2 V at ss, -20 C and 1.62 V
==============================================================

The LO level sweep (`make sweep-lo`, doc/sweeps/lo.txt, extracted core with the schematic LO buffer of 3, 3, 3 and 5 units) runs every corner end at LO levels from 0.1 to 0.6 V peak open-circuit. At ss with high resistors and capacitors, -20 C and 1.62 V the buffer's differential output falls to 0.016 V half peak-to-peak at 0.15 V and the conversion gain to 1.2 dB. At 0.2 V the output reaches 0.90 V and the gain is 20.27 dB, 2.80 dB below its value at 0.4 V, and from 0.3 V up the gain is within 0.03 dB of it. At 0.1 V the same end reads 16.0 dB with an output of 0.022 V. That reading was not looked into, and it should not be taken as a working point.

The same supply and temperature at tt lose 1.79 dB at 0.1 V, with 1.15 V of output. Every other end, hot or at 1.98 V, stays within 0.17 dB of its 0.4 V gain down to 0.1 V. The release before the buffer's first stages grew to 3 units lost 2.9 dB at 0.15 V and stopped at 0.1 V at ss, 85 C and 1.62 V. That end now holds to 0.1 V, and the weak end has moved to the cold one.

As far as the table shows, the buffer fails only where the thresholds are highest against the supply (slow, cold and 1.62 V), and the step from 0.2 to 0.15 V is a step from switching to not switching rather than a gradual loss. The sweep does not probe the buffer's inner nodes, so which stage stops is not known. At the specification's 0.4 V the LO input has 6 dB of margin to the level where the gain has fallen by 2.8 dB, and about 8.5 dB to the level where the buffer stops. Nothing in the design was changed for this note.
