IIP3 below the planned -6 dBm at ss, 85 C and 1.62 V
====================================================

The two-tone sweep (`make sweep-twotone`, doc/sweeps/twotone.txt, extracted core with the schematic LO buffer) reads an IIP3 of -4.8 dBm at typical (code 8) and -10.4 dBm at ss with high resistors and capacitors, 85 C and 1.62 V (code 9), both at -30 dBm a tone. The specification's -12 dBm is met at both, but the slow end misses the plan's -6 dBm by 4.4 dB. At -24 dBm a tone the slow end reads -11.6 dBm, 0.4 dB above the specification's limit.

The table points at the headroom of the stack rather than at the third-order coefficient of M1 alone. At typical the larger product rises 3.02 dB a dB between the two levels, and the gain at -30 dBm a tone is 0.1 dB below the 23.11 dB that the conversion bench reads at -40 dBm. At the slow end the product rises 3.26 dB a dB, so terms above the third order are already present at -30 dBm, and the gain has fallen by 0.26 dB at -30 dBm and 1.23 dB at -24 dBm against the 21.95 dB of the crossings table at -40 dBm (which ran on the current buffer). The IF common mode sits at 0.68 V there against 0.96 V at typical, and it falls a further 22 mV from -30 to -24 dBm, which is what a stack that leaves saturation on the signal peaks does. No margin probe was run with the two tones, so this is not confirmed.

These four runs read the LO buffer netlist as it was before its first stages grew to 3 units (fingerprint 85bd57e2 in the table), and they have not been repeated on the current buffer. Nothing in the design was changed for this note.

The model now carries that headroom through the compression of the pair's conversion at TAIL (M1's current for -24 dBm incident against 100 uA, reltol 1e-5). It reads -4.43 dBm at tt, -2.68 dBm at ff and -12.09 dBm at ss (1.62 V, -20 C), where the pair and its output alone give -11.74 dBm, and -12.20 dBm at ss, 85 C and 1.62 V against the transient's -11.6 dBm at the same level (model bench, schematic cells). The row misses by 0.09 dB at the ss corner and stands in signoff/pending. No design change was tried for it. The IF common mode of 0.73 V at ss with the LO running leaves the switches little room for a swing of 0.2 V a side, so a smaller drop across the load (which the drop window of 0.80 to 0.95 V at typical bounds) or a larger switch are the first things to try.

The LO buffer's last stage later gained three pull-up units against the second LO harmonic at RF_IN (doc/failures/lo2_leakage_at_rf_in.rst). The switch gates now cross nearer their high level, TAIL stands higher at the crossing and M1 keeps 20 mV more margin there. The model then reads -11.31 dBm at ss (the pair and its output alone -10.90 dBm), -4.25 dBm at tt and -2.47 dBm at ff (`signoff sim signoff/pitmix.toml model --corner X`, schematic cells), so the row is met and left the pending list. The two-tone transients were not repeated on this buffer.
