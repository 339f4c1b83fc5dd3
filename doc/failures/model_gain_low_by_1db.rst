Model's gain 1 dB under the transistors at tt
=============================================

After the model took the drawn core's wiring and the load went to n-diffusion, model_agreement read 1.03 dB at tt (transistors 23.337 dB, model 22.311 dB at code 0111; agreement bench), over the row's 1 dB. Release 0.3 had read 0.40 dB.

The error was taken apart on the model's own cell (schematic leaf cells with the drawn wiring, on the conversion bench's board) with the RF source driven instead of the current at TAIL, in decks outside the project:

- the model's cell converts at 23.18 dB, 0.16 dB under the extracted core, so the cells and wiring account for little of it;
- M1's short-circuit current per volt of source, with its drain on a DC source at the mean TAIL voltage, is 27.78 mS in a transient and 27.78 mS in an AC run, against 26.04 mS from eq. 2.4 as the model solved it (0.55 dB low);
- that current times the pair's conversion read by the model (0.506) gives 88.9 uA against the 88.6 uA that the transient carries to the load, so the pair's conversion is right;
- the IF voltage over that current is 514.6 ohm a side, the load alone (514.7 ohm), while the model put the switches' mean conductance (79 uS) across it as well, 0.34 dB low.

Two causes. The gm block's AC run grounds RF_LS, so the gate admittance that gave Ct held M1's gate-drain and gate-bulk capacitance (49 fF of 600 fF at tt) as if they went to the source; in the stage they go to AC ground, and near resonance that 8 percent moves G_M1 by 0.4 dB. And the pair's conversion is read with the load in place, so the current that the switches' conductance takes back is already in it; putting that conductance across the load again counted it twice.

Fix: Ct is the gate admittance less M1's gate-drain and gate-bulk capacitances from its operating point, which sit from the gate to AC ground beside R_A (test_gate_capacitance_to_ground_solves_the_two_nodes); the gain takes the load alone, and the switches' conductance stays only in the IF noise terms. model_agreement then reads 0.37 dB at tt (agreement bench, signoff sim at tt). What is left is M1's body effect with the source moving (about 0.15 dB, left out so that eq. 2.4's loop keeps its form for the Volterra terms) and the schematic against the extraction (0.16 dB).
