Trim shunt falls at slow, low-resistance and cold corners
=========================================================

With trim switches of 10 um a bit in the least significant bit (2 fingers of 5 um, scaled by the bit weight), the load bench at ss, res low, cap low, -20 C and 1.62 V showed every code's shunt conductance 5 percent below its typical value relative to the fixed load (shunt per LSB 0.0475 against 0.0499). That put the gain at code 0111 0.11 dB above the ideal law, a quarter of a trim step, and a code chosen at 27 C carried about half of that into the cold. The cause is the gate drive. It equals the load's DC drop, which follows the res_high_po sheet and its temperature coefficient down to 0.76 V there, while nfet_01v8 needs close to 0.8 V of gate voltage in that corner before it conducts well at low drain voltage (the switch on-resistance was about 6 percent of its segment). The switch widths were doubled (20, 40, 80 and 160 um, all in 5 um fingers, the bin with the lowest threshold), and the unit resistor was lengthened from 31 to 31.1 um to hold the law at 0.050. The shunt then falls 2.2 percent at that corner and the law error at 0111 is 0.05 dB. The larger switches add about 0.1 pF to each output, so the filter MIM was cut from 1.2 to 1.1 pF to keep the code 0000 bandwidth above 60 MHz at res high, cap high and 85 C (63.5 MHz at ss, 64.3 MHz at ff).
