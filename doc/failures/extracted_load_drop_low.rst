Load drop under its window on the first extraction
==================================================

With the 0.13 pF coupling capacitors, the first oppoint run on the extracted core read a load drop of 0.793 V against the 0.80 to 0.95 V window, where the schematic gave 0.82 V. The smaller LO swing at the drawn switch gates lowers the mean TAIL voltage and with it M1's current through its output conductance. After Cc went to 0.22 pF the drop rose to 0.86 V with a 720 ohm load, and the third spread attempt settled on 700 ohm, 0.84 V on the extracted core.
