LO amplitude at the switch gates below 0.30 V at 1.62 V
=======================================================

The LO buffer bench gives a differential amplitude at the switch gates of 0.291 V at ss, 85 C and 1.62 V, and 0.259 V there with CAP low, below the 0.30 V floor set for every corner. The buffer output already swings from -0.05 to 1.72 V there, with edges of 31 and 34 V/ns. The gate node divides that swing by the 0.1 pF coupling capacitor over about 0.49 pF of switch gate at 2.43 GHz, measured by AC. The intrinsic cgg of the switch reads only 0.28 pF because the overlap capacitance is left out of it. A stronger output stage does not help (seven units in the last stage added 3 mV for 1 mW more). No fix is possible inside the buffer. With the coupling capacitor at W 8 L 8 um (0.13 pF) the same buffer gives 0.354 V at ss, 85 C and 1.62 V, 0.319 V there with CAP low, and 0.402 V at typical for 5.22 mW.

The pair's coupling capacitors Cc are now W 8 L 8 um. In the whole cell at typical the operating-point bench reads 0.46 V of differential amplitude, 2.8 times V_LO,min of eq. 3.20, and 0.42 V at the ss corner (1.62 V, -20 C).
