Model
=====

The model (pitmix/model.py) computes the conversion gain, the DSB noise figure and IIP3 of the cell from the equations of the merged-cell analysis in the thesis on geometric programming (Application of geometric programming to the design of a low-noise amplifier and a radio-frequency signal mixer integrated in CMOS technology, sections 2.3.1, 2.3.2, 3.2.1 and 3.2.2). Each equation is one function named after its number. The model bench (benches/model.py, bench `model`) takes every parameter from simulations of the leaf cells as schematics at the corner, so its figures are schematic figures and the datasheet says so. The agreement bench (benches/agreement.py, bench `agreement`) compares its gain with a conversion transient of the extracted core.

Block simulations
-----------------

The bench lists pitmix_core beside the leaf cells and reads the wiring capacitance of its extraction. A capacitor between a block's inner net and one of that block's ports goes inside a copy of the block (pitmix_gm_drawn, pitmix_pair_drawn and so on), and one between two nets of the core level goes on the bench's nets of those names. Nets that only the layout has, such as the joint of a resistor drawn in two pieces, and capacitors between two blocks' inner nets are left out (about 8 fF in all, printed by the bench). Without this wiring the switch gates swung wider and crossed faster than on the drawn core, and the noise figure came out about 2 dB low (doc/failures/model_without_drawn_wiring.rst). The devices stay those of the schematic, so the model's figures are schematic figures with the drawn core's wiring capacitance.

The leaf cells are joined at the top of each deck as in the macro, on the board of the conversion bench (50 ohm source, Lg 8.5 nH and Ls 0.9 nH with a Q of 10, LO sources of 0.4 V, 1 pF a pin). Two probe variants of the cells, written by the bench from the netlists that signoff lists, bring the switch gates and the buffer's first-stage gates out, so that a source can sit in series with them.

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - operating point with the LO at rest
     - VG, VLO, the IF common mode and the switches at their crossing bias
   * - transient with the LO running, a small RF current at TAIL
     - the pair's conversion of M1's current (commutation and the TAIL division of eq. 2.8 together), the mean TAIL voltage, the differential gate waveform, its amplitude and crossing slope
   * - gm block at the mean TAIL
     - M1's gm, gmb, gds and Cgs, Ct from the gate admittance at 2.45 GHz, C1 and R_A, and M1's current against its gate voltage
   * - pair swept against its gate voltage
     - the switches' conductances, read on the simulated gate waveform for G(t) of eq. 3.6 and the conductance that a differential IF voltage sees
   * - load block at a code
     - the IF impedance and noise against frequency
   * - device runs and `.noise`
     - gamma of M1 and of a switch, the switch's gate-referred flicker noise, the noise of Rb at the gates and the buffer's noise referred to its first stage
   * - transient with two 1 MHz and 3 MHz sources
     - the transfers from a switch gate and from the buffer's first stage to the IF with the LO running, over one period of 1 MHz; this 1 us run serves only the transfers and runs beside the rest of the corner, while the block figures come from the short transient above, over two periods of 20 MHz
   * - M1 under the pair at nine gate levels, two compression transients
     - M1's curvature as the commutation weights it, and the compression of the pair and its output

Gain
----

G_M1 of eq. 2.4 is solved on the two nodes G1 and RF_LS with C1 and R_A in place. Ct between gate and source is the gate admittance of the gm block's AC run less M1's gate-drain and gate-bulk capacitances (its own operating point), which go from the gate to AC ground beside R_A, because the drain sits on the pair's low TAIL impedance and the bulk on VSS. The model's gain against the incident voltage is twice G_M1 times the pair's simulated conversion times the load per side (eq. 3.2). The pair's conversion is read with the load in place, so it already holds the current that the switches' conductance across the IF takes back; the gain takes the load alone, and the switches' conductance appears only where the IF noise sources see it. With gm equal to omega Ct, RL equal to Rs and ideal switches it gives -3.92 dB (tests/test_model.py). At 1.8 V and 27 C the model runs the trim procedure of pitmix/trim.py on its own gains at codes 0000 and 1111, and the corner's figures are taken at the code that it picks.

Noise figure
------------

The noise factor is F_M1 of eq. 2.20, F_R of eq. 2.33 and R_A at the gate, plus every density that adds at the IF divided by the source's noise carried to the IF from both sidebands (eq. 3.16). The IF terms are the switches' thermal noise (eq. 3.7 with the mean of G(t)), the load and trim resistors from `.noise`, and the low-frequency noise at the switch gates through the simulated gate-to-IF transfer: the switches' own flicker noise, Rb and the LO buffer. The two buffer chains are referred together, through `.noise` of the differential output with a source in series with one chain's first stage, so that correlated chains count with their phase. The kit's device model has no induced gate noise, so delta of eq. 2.20 is the thesis's 2 gamma, with gamma taken from `.noise`. The figure is an estimate. The two transfers are taken as flat in frequency below 20 MHz, and the figure against the IF (doc/model_nf.png) carries each density at its own frequency.

Eq. 3.16 as printed refers the IF terms to one sideband of source noise. The model refers them to both, which is the DSB figure of the specification, and prints each term's share of the noise factor.

IIP3
----

M1's third-order intercept comes from its Volterra kernels through the degenerated input, with the second-order term returning through the degeneration at the sum and difference frequencies. Its coefficients are fitted to M1's current under the pair at nine levels of the differential gate voltage and weighted by the commutation over the simulated gate waveform. The kernels are taken for both third-order products, 2 f1 - f2 below the tones and 2 f2 - f1 above them.

The pair and its output are taken from their conversion of one tone at TAIL at four levels: 100 uA, and M1's RF current for -38, -32 and -26 dBm incident. The fundamental over the drive is fitted by least squares to c1 (1 + kappa A^2 + mu A^4), the fifth order kept apart (`cubic_response`), so kappa is the third-order term alone, with its phase against the fundamental. A model test pins this: a cubic plus a fifth-order term gives the cubic's intercept, while a two-level compression reading of the same curve would take the fifth order in (tests/test_model.py). M1's third-order kernel and the pair's kappa are then added as phasors against the same fundamental (`cascade_intercept`), for each product, and the lower of the two intercepts is the figure.

The level was found from the transistors. Release 0.3 took the pair's term from the compression of one tone at M1's current for -24 dBm, where terms above the third order act: at ss, -20 C and 1.62 V a two-tone transient's IM3 rose 3.7 dB a dB from -30 to -24 dBm a tone, and the model read -12.09 dBm where the transistors gave -8.1 dBm at -30 dBm a tone and -10.7 dBm at -24 dBm (two-tone transients on the extracted core of release 0.3). The two-tone sweep (`make sweep-twotone`, doc/sweeps/twotone.txt, extracted) runs tt and both ss ends at -36, -33 and -30 dBm a tone and prints the IM3 slope between levels; the model is compared with the sweep's intercept at the levels where that slope is 3.0 within 0.1. The fit's top level, -26 dBm, lies above them so that the fifth order has a lever, and the bench prints the fifth order's share of the third at that level (`pair_fifth_share`).

On this release the sweep's third order acts alone from -30 to -27 dBm a tone at tt (two levels above -30 dBm were added there, because the lower product rose only 2.4 and 2.8 dB a dB below -30 dBm) and from -33 to -30 dBm at ss, -20 C, 1.62 V. There the transistors give -4.40 and -5.87 dBm, and the model -4.25 and -5.34 dBm (model bench, CI): 0.15 and 0.53 dB apart. At ss, 85 C, 1.62 V no two levels qualify (2.81 and 3.16 dB a dB), the transistors give -9.64 to -9.94 dBm at every level, and the model -8.35 dBm, 1.3 to 1.6 dB high; the comparison is listed in signoff/pending and analysed in doc/failures/iip3_model_optimistic_ss_hot.rst. The pair's fit rests on compressions of a few hundredths of a dB at its lower levels, so the model's IIP3 moves by up to 0.05 dB when the simulator takes other time steps; the compression currents are printed to six digits so that runs repeat (doc/failures/model_iip3_not_repeating.rst).
