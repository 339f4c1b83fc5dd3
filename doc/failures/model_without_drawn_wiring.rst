Model blocks without the drawn core's wiring
============================================

Release 0.3's model ran the leaf cells as bare schematics. The drawn core puts about 180 fF of wiring on each switch gate (65 fF to its own IF output, 47 fF to the other gate, 32 fF to VSS and 20 fF to TAIL) against a coupling capacitor Cc of 0.22 pF, and 83 fF from each IF output to TAIL. On the bare schematic the gate swing was larger and the crossing slope steeper (about 20 V/ns at tt) than on the extracted core (13.5 V/ns, oppoint bench), so the switch flicker and Rb terms of the noise figure came out low. The model read 6.39 dB at tt. At ss, -20 C and 1.62 V the bare schematic also ran M1 at 6 percent more current with the LO running, so the IF common mode sat 56 mV lower than on the extracted core, and one tone at -24 dBm compressed by 0.61 dB against 0.18 dB on the extracted core (experiment decks outside the project).

The model bench now lists pitmix_core and reads the wiring capacitance of its extraction. A capacitor between a block's inner net and one of that block's ports goes inside a copy of the block (pitmix_gm_drawn, pitmix_pair_drawn and so on), and one between two core-level nets goes on the bench's nets of those names. Nets that only the layout has (the joint of a resistor drawn in two pieces) and capacitors between two blocks' inner nets are left out, about 8 fF in all, which the bench prints. With the wiring the bare schematic's one-tone compression at -24 dBm at ss came to 0.21 dB and its IF common mode to within 23 mV of the extracted core.

The noise figure then reads 8.49, 8.71 and 8.91 dB at tt, ss and ff (model bench, release 0.4 cells before the n-diffusion load), inside the specification's 10 dB, and the stretch row of 8 dB is missed. The switch flicker term (2.7 to 3.0 in noise factor) and Rb (2.1 to 2.3) carry most of it, both through the gate-to-IF transfer, which grows as the slope falls. One experiment with Rb at 500 ohm lowered the noise figure at ff from 8.91 to 8.43 dB. It was not taken, because it would have reopened the pair's layout and every conversion run for a row that gates nothing.
