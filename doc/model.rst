Model
=====

The model (pitmix/model.py) computes the conversion gain, the DSB noise figure and IIP3 of the cell from the equations of the merged-cell analysis in the thesis on geometric programming (Application of geometric programming to the design of a low-noise amplifier and a radio-frequency signal mixer integrated in CMOS technology, sections 2.3.1, 2.3.2, 3.2.1 and 3.2.2). Each equation is one function named after its number. The model bench (benches/model.py, bench `model`) takes every parameter from simulations of the leaf cells as schematics at the corner, so its figures are schematic figures and the datasheet says so. The agreement bench (benches/agreement.py, bench `agreement`) compares its gain with a conversion transient of the extracted core.

Block simulations
-----------------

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
     - the transfers from a switch gate and from the buffer's first stage to the IF with the LO running
   * - M1 under the pair at nine gate levels, two compression transients
     - M1's curvature as the commutation weights it, and the compression of the pair and its output

Gain
----

G_M1 of eq. 2.4 is solved on the two nodes G1 and RF_LS with C1 and R_A in place, and the model's gain against the incident voltage is twice G_M1 times the pair's simulated conversion times the load per side, with the switches' conductance across it (eq. 3.2). With gm equal to omega Ct, RL equal to Rs and ideal switches it gives -3.92 dB (tests/test_model.py). At 1.8 V and 27 C the model runs the trim procedure of pitmix/trim.py on its own gains at codes 0000 and 1111, and the corner's figures are taken at the code that it picks.

Noise figure
------------

The noise factor is F_M1 of eq. 2.20, F_R of eq. 2.33 and R_A at the gate, plus every density that adds at the IF divided by the source's noise carried to the IF from both sidebands (eq. 3.16). The IF terms are the switches' thermal noise (eq. 3.7 with the mean of G(t)), the load and trim resistors from `.noise`, and the low-frequency noise at the switch gates through the simulated gate-to-IF transfer: the switches' own flicker noise, Rb and the LO buffer. The two buffer chains are referred together, through `.noise` of the differential output with a source in series with one chain's first stage, so that correlated chains count with their phase. The kit's device model has no induced gate noise, so delta of eq. 2.20 is the thesis's 2 gamma, with gamma taken from `.noise`. The figure is an estimate. The two transfers are taken as flat in frequency below 20 MHz, and the figure against the IF (doc/model_nf.png) carries each density at its own frequency.

Eq. 3.16 as printed refers the IF terms to one sideband of source noise. The model refers them to both, which is the DSB figure of the specification, and prints each term's share of the noise factor.

IIP3
----

M1's third-order intercept comes from its Volterra kernels through the degenerated input, with the second-order term returning through the degeneration at the sum and difference frequencies. Its coefficients are fitted to M1's current under the pair at nine levels of the differential gate voltage and weighted by the commutation over the simulated gate waveform. The pair and its output are taken from the compression of their conversion of one tone at TAIL, at 100 uA and at M1's current for -24 dBm incident, which the intercept of a cubic gives. The two intercepts add in power.
