Model's load lowered by the mean drain conductance of the switches
==================================================================

The first cut put the mean gds of the two switches over an LO period (0.68 mS a side at tt) across the IF, which lowered the model's gain by 2.9 dB and its trim-point readings to 1 to 2 dB below the transistors'. A differential IF voltage drives current through the switches only while both conduct. A lone switch sits on M1's output resistance, so its drain looks like a cascode of several kilohms. The model now takes the conductance that a differential IF voltage sees at each point of the gate waveform (0.06 mS a side at tt).

The switch conductances were at first read from the transient's own time points. With steps of up to 10 ps against a crossing of about 15 ps they missed the overlap, and the mean of G(t) of eq. 3.6 came out at 0.1 mS. The pair is now swept against its gate voltage at M1's current, and the sweep is read on the simulated gate waveform resampled at 2000 points an LO period.
