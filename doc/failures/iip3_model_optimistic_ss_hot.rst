Model's IIP3 1.3 to 1.6 dB above the transistors at ss, 85 C and 1.62 V
=======================================================================

The model reads -8.35 dBm of IIP3 at ss, 85 C and 1.62 V (model bench with `--at temp=85`, schematic cells with the drawn wiring, its own trim code 0111). Two-tone transients on the extracted core at code 1000 read -9.90, -9.64 and -9.94 dBm at -36, -33 and -30 dBm a tone (doc/sweeps/twotone.txt), so the model is 1.3 to 1.6 dB high, over the 1 dB to which the model is held against the transistors. At this end the larger product rises 2.81 dB a dB from -36 to -33 dBm and 3.16 dB a dB from -33 to -30 dBm, so no two levels of the sweep have the third order alone, and the comparison is made at every level.

What was read, and what was not:

- The model's own code (0111) puts more load on the IF than the transistors' 1000, which would lower the model's intercept, not raise it, so the codes do not explain the gap.
- The pair's term sets the figure here (-7.48 dBm from the pair alone, -1.33 dBm from M1). The pair's compression is read on the schematic cells with the drawn wiring, whose IF common mode at this end was within 23 mV of the extracted core's when the wiring was added (doc/failures/model_without_drawn_wiring.rst). At 0.67 V of IF common mode the switches' drains have the least room of any end, and the input 1 dB compression point is -19.9 dBm there (doc/sweeps/compression.txt), so a small difference of drain voltage between the schematic cells and the extraction moves the pair's third order strongly. This was not run apart.
- The IM3 products at 19 and 22 MHz differ by up to 3 dB at every level, and their slopes differ, so M1's and the pair's third orders partly cancel at one product; the model takes both products with their phases.

Not fixed in this release. The transistors meet the iip3 row at this end with 2.06 dB of margin (-9.94 dBm at worst against -12 dBm), so the gap does not hide a miss of the specification, but the model is not a safe stand-in at this end. The comparison stays listed in signoff/pending. The next step is to run the model's pair compression deck on the extracted core in place of the schematic pair, which splits the gap between the cells and the model's equations.
