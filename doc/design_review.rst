Design review
=============

The plan was reviewed against the specification before design work began, by working concrete cases through it at the worst corners. A second review of the plan followed. Each finding is listed with its failing case, its severity, the fix and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim array in the load's DC path moves the drop by up to 1.41 times, which takes the IF node to about 0.1 V at ss, 85 C and 1.62 V.
     - blocks the design
     - Fixed load resistors set the common mode and the trim is a DC-free shunt between IF_P and IF_N.
     - headroom at the default code, the conversion readings at codes 0 and 15, and the load bench's common-mode shift over all codes (below 1e-9 V)
   * - R2
     - With body effect and the resistor corners, no common mode serves both the stack at ss and the trim switches at ff.
     - blocks the design
     - Trim switches in an isolated p-well with the body on the output common mode, gates from VDD, drop window 0.80 to 0.95 V.
     - load_drop and trim_gate_drive rows; the load bench at the crossings of transistors against resistors (run outside CI); conversion_gain at ss and ff
   * - R3
     - A linear 4-bit law cannot span plus and minus 3 dB with 0.4 dB steps.
     - misses the spread row
     - Default code 0111, range +2.6 and -2.2 dB, largest step 0.42 dB.
     - the load bench prints every code; gain_spread_db once conversion runs at every corner
   * - R4
     - Eq. 3.3 refers the gain to the open-circuit source voltage, 6 dB away from the incident voltage.
     - misses model_agreement
     - The model's gain is twice eq. 3.3 with the simulated commutation gain.
     - tests/test_model.py (eq. 3.3 with these numbers gives -3.92 dB); model_agreement at every corner
   * - R5
     - Switch flicker at a 1 MHz IF dominates with 30 um2 switches at 5 V/ns.
     - misses noise_figure_dsb
     - 65 um2 a switch and at least 10 V/ns at the crossing.
     - lo_slope row; noise_figure_dsb from the model at every corner, with the switches' flicker term printed
   * - R6
     - Probing Vdsat by device name fails on the extracted core.
     - blocks release 0.2
     - The headroom bench finds M1, M2 and M3 by their nets, every finger, and fails when none is found.
     - tests/test_netlist.py (a flat, renumbered netlist, and a flat core under the macro level); saturation_yield on the extracted core (1.0 at both temperatures)
   * - R7
     - Halving M1's fingers moves no row after trim.
     - blocks the fault requirement
     - Faults are C1 a decade low and Cadd ten times too large.
     - the c1_decade_low fault (s11) and the cadd_ten_times fault, which moves the model's noise figure to 20.8 dB at tt
   * - R8
     - A 16 dB target needs gm over Id near 3.
     - costs margin
     - The fixed load sets the highest gain and the target sits below it.
     - conversion_gain_typical (23.0 dB at typical, 25.6 dB at code 0000)
   * - R9
     - The start-up figure watched only the buffer amplitude.
     - costs margin
     - startup covers M1's gate, the switch gates, TAIL and the buffer.
     - startup row; the bench found a zero-current state of the mirror, now removed by a start-up transistor
   * - R10
     - The CI budget was under-counted.
     - costs margin
     - The conversion transients of a point run in one ngspice process, the trim point's run stands for the trimmed end at 1.8 V and 27 C, the start-up deck runs at reltol 1e-3 (its settling times within 2 ns of a 1e-4 run), and the trim switches use 10 um fingers, which takes 30 transistors out of the extraction.
     - the elapsed time that CI prints

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - LO buffer noise moves the switching instants of the whole tail current, and the two chains do not cancel. From the LO buffer bench's .noise density and its crossing slope, each chain acts like about 26 nV per root Hz at a switch gate at 1 MHz (an estimate), against 4.7 nV for one switch.
     - misses noise_figure_dsb
     - The model must take each buffer stage's .noise density at its crossing bias, divide by the slope and add it to F_DSB.
     - noise_figure_dsb: the model refers the buffer's noise to its first stage and carries it to the IF through a transient with the LO running. At ss it read 13.6 dB with one-unit first stages, now 6.9 dB with three (doc/failures/lobuf_flicker_jitter_at_ss.rst)
   * - S2
     - The headroom bench measures before the AC-coupled gates settle, so a rise of the crossing voltage is missed.
     - costs margin
     - Rb is 1 kohm (0.6 ns with the gate node), the transient runs 20 ns, and the bench fails unless the period means of both gates and TAIL repeat within 3 mV.
     - saturation_yield (drift below 0.7 mV in every sample)
   * - S3
     - Production trim reads a pad loaded by 10 pF of probe, which lowers the reading at code 0000 and leaves the resistor spread untrimmed.
     - misses the spread row
     - Readings with the pad load and a 1 MHz tester IF, gain checked with the normal 1 pF.
     - pitmix/tester.py and tests/test_tester.py; doc/sweeps/tester_trim.txt (one code high at ss, a listed miss)
   * - S4
     - Slow transistors with low resistors at -20 C reduce the trim switches' gate drive.
     - costs margin
     - Drop raised to 0.91 V, trim switches twice as wide.
     - the load bench at ss, res low, -20 C: shunt 2.2 percent below typical, 0.05 dB at code 0111
   * - S5
     - The IIP3 model covers only M1 and misses clipping at the IF at low supply.
     - misses the iip3 row
     - The model must include the output-voltage dependence of M1, the pair and the trim switches, checked by a two-tone transient at 1.62 V, ss and 85 C.
     - iip3 from the model with the pair's compression, checked against doc/sweeps/twotone.txt; -12.09 dBm at ss, listed in signoff/pending

Review of releases 0.2 and 0.3
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Once the core is drawn, a schematic fault such as C1 a decade low no longer reaches the simulation, because the benches run on the extracted core and a layout with typed sizes still draws the old capacitor.
     - blocks release 0.2
     - Every block's layout script reads its device sizes from the netlist that xschem writes, and the fault's build remakes the netlists and the layout.
     - the c1_decade_low fault of the whole cell, caught by s11 on the extracted core
   * - P2
     - A supply and temperature movement of 1.6 dB within each corner, as budgeted, leaves a spread of 2 dB or more across corners, because the trim points of the corners lie a step apart.
     - misses gain_spread_db
     - The target is the largest rise of any end above its own corner's trim-point gain plus the largest fall below it, at most 1.5 dB. The conversion bench prints the gain at the trim point.
     - gain_spread_db and the trim_point_gain_db figure of every conversion run
   * - P3
     - With the drawn core listed instead of the macro, the headroom bench finds no macro subcircuit and the trim switches have no hierarchical path, so saturation_yield and five project rows lose their figures.
     - blocks release 0.2
     - The four leaf cells stay listed as schematic cells beside the drawn core, the command benches read the macro level themselves, and M1, M2, M3, the trim switches and every probed net are found by their connections.
     - tests/test_netlist.py (a flat core under the macro level, and each case that must fail), saturation_yield, startup and the project rows on the extracted core
   * - P4
     - Adding the two LO buffer chains' noise as independent misses their correlation, so a buffer fix could read 9.7 dB of noise figure where the circuit gives 11.4 dB.
     - misses noise_figure_dsb while reading as met
     - The model takes the differential switch-gate voltage's .noise at the crossing bias and divides it by the differential slope.
     - tests/test_model.py (equal inputs in opposite phase give twice the power, in phase none) and noise_figure_dsb, where the buffer's two chains are referred through `.noise` of their differential output
   * - P5
     - Drawing the core after the spread fix made release 0.2 a serial path of several hours.
     - blocks the release in its time
     - The blocks were drawn from the netlists while the spread was worked on, so a size change only reruns a script.
     - the layout scripts under layout/, which redraw from any netlist
   * - C1
     - A reference current 10 percent high at ss, 85 C and 1.62 V pulled the IF common mode to 0.60 V on release 0.1, with 0.23 V left across the switches.
     - costs margin
     - The load drop moved to the low end of its window and the switches to L 0.2.
     - the project row saturation_iref_high (ss, 85 C, 1.62 V, IREF 110 uA)
   * - C2
     - 150 fF of pad and ESD capacitance at RF_IN moved the match 300 MHz down and left S11 at -7.0 dB at ss with the Lg of the bare pin.
     - misses the s11 row behind a pad
     - The pin table gives Lg 6.5 nH behind a pad, 8.5 nH without.
     - the project row s11_pad at every corner, and the locked s11 row without a pad

Review of the plan for release 0.4
----------------------------------

The order of release 0.4 carried five cases read at review on the extracted core (Q1 to Q5), and a second reading of that order found five more (V1 to V5). Each row gives the case, what it would cost, what was done, and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The model's pair term came from the compression of one tone at M1's current for -24 dBm, where terms above the third order act, so it read -12.09 dBm of IIP3 at ss where two-tone transients on transistors gave -8.1 dBm at -30 dBm a tone.
     - misses the iip3 row while the circuit meets it
     - The pair's response is fitted at several M1 currents as a cubic with a fifth-order term apart, and its third order is added to M1's Volterra products with its phase, for both products; the lower intercept is reported. doc/model.rst says how the level was found.
     - iip3 at every corner (model bench: -4.25, -5.34, -0.20 dBm), tests/test_model.py::test_cubic_with_fifth_order_gives_the_cubic_intercept, and `make sweep-twotone` (doc/sweeps/twotone.txt: the model within 0.15 dB at tt and 0.53 dB at ss, -20 C; 1.3 to 1.6 dB high at ss, 85 C, 1.62 V, listed in signoff/pending)
   * - Q2
     - gain_spread_db read 2.06 dB: the largest rise of an end above its trim point was +0.80 dB and the largest fall -1.26 dB, both at ff.
     - misses gain_spread_db
     - The load moved to n-diffusion, whose temperature coefficient offsets part of M1's fall in gm at a fixed current and whose corner spread keeps the slow corner's headroom; the other levers are recorded in doc/failures/gain_spread_levers.rst.
     - gain_spread_db (conversion bench at every corner end, extracted: 1.54 dB, met) and the P2 goal gain_spread_p2_db (1.54 dB against the aim of 1.5, listed in signoff/pending), with the trim offset printed by every conversion run
   * - Q3
     - The tester's procedure picked 1010 at ss where the conversion bench picks 1001, because its two readings at one tester IF cannot see the application's 20 MHz pole.
     - misses the spread row in production
     - A third reading, code 0000 at a 20 MHz tester IF, sees the pole; the procedure's cases come from `make tester-trim` on the final load.
     - tests/test_tester.py on the seven recorded cases (doc/sweeps/tester_trim.txt): the application's code in six, ss listed as a miss where codes 1000 and 1001 lie 0.124 and 0.115 dB from the target
   * - Q4
     - On a slow supply ramp the mirror stayed in a low-current state until VDD reached about 1.58 V at tt; at ss, -20 C it started only after the supply had settled at 1.62 V.
     - a part that may not start
     - LVT PMOS mirror at L 1 with the mirror output 6 percent narrower, and a 16 um LVT start-up device (doc/failures/bias_slow_ramp_start.rst).
     - ramp_start at every corner (1.052, 1.200, 1.043 V) and ramp_start_samples on ten mismatch samples at ss, -20 C (1.240 V worst), against 1.40 V (ramp bench, extracted)
   * - Q5
     - The second LO harmonic at RF_IN was -49.9 dBm, 2.9 dB inside the receiver spurious-emission limit of -47 dBm, and the IF pins carry the LO.
     - costs margin at the integrator's pad
     - Three more pull-up units on the LO buffer's last stage, so that the switch gates cross near their high level and TAIL's 2 LO ripple falls (doc/failures/lo2_leakage_at_rf_in.rst); rows at every corner on the bare pin and behind the pad.
     - lo_leakage_bare, lo2_leakage_bare, lo_leakage_pad and lo2_leakage_pad (leakage bench, every corner), `make sweep-lophase` (doc/sweeps/lophase.txt) and the datasheet's LO at the IF pins
   * - V1
     - A tester correction keyed to the two readings cannot follow the load's R and C: their span is 4.16 to 4.19 dB at every corner, and their level moves with IREF and gm, which leave the offsets alone.
     - misses the spread row in production
     - As Q3, with cases at tt with resistors and capacitors high and low and with IREF at 90 and 110 uA.
     - tests/test_tester.py on those seven cases
   * - V2
     - A cross-corner spread target of 1.8 dB credits three trim points that happen to agree, and leaves too little for a trim step and the tester's error.
     - costs margin
     - The row stays at 2 dB, and the P2 measure is printed beside it with 1.5 dB as the aim.
     - gain_spread_db and gain_spread_p2_db (signoff/pending while it misses the aim)
   * - V3
     - A DC-free shunt with a positive temperature coefficient is too weak a lever for the spread, and the supply term at ff is the switches' drain voltage, not the LO buffer.
     - sends the design the wrong way
     - The decomposition was rerun on the L 0.2 switches, and the levers tried were the load's material, the bias's split, M1's inversion level and the coupling capacitors (doc/failures/gain_spread_levers.rst).
     - the attempts' figures in doc/failures/gain_spread_levers.rst
   * - V4
     - A check of the model against two tones at -30 dBm at ss still holds fifth-order terms (IM3 slope 3.7 a dB), and a check at ss, -20 C alone drops the point with the least headroom.
     - misses model agreement on IIP3
     - The model is compared at tone levels where the transients' IM3 slope is 3.0 within 0.1, at tt and at both ss ends; the input 1 dB compression point gets its criterion of -20 dBm.
     - `make sweep-twotone` and `make sweep-compression` (doc/sweeps/twotone.txt and compression.txt)
   * - V5
     - A slow-ramp row that may be listed lets a part ship that does not start on a supply that settles at 1.62 V.
     - blocks the product
     - The row must be met at every corner and every mismatch sample.
     - ramp_start and ramp_start_samples, met
