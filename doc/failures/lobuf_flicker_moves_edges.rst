LO buffer flicker noise moves the switching instants (estimate)
===============================================================

At typical the .noise run gives about 48 nV per root Hz at 1 MHz referred to the first inverter output. The feedback resistor gives 13 nV of it, and the flicker noise of the first two stages gives most of the rest. A 10 mV offset in series with the feedback resistor moved the rising and falling zero crossings of the gate voltage by 0.31 ps and -0.40 ps, which is a duty change. Through the 15.6 V/ns crossing slope, each chain then acts like about 26 nV per root Hz at the switch gates. One switch shows 8 nV per root Hz at 1 MHz in its own .noise run. The direct flicker term of the pair would therefore be roughly ten times that of the switches alone. A larger first stage helps only slowly (two units in each of the first two stages give 35 nV for 0.5 mW more). This is not fixed in the first cut. The noise figure model must carry this term, and a lower figure needs a larger LO swing at the buffer input or much larger first stages.
