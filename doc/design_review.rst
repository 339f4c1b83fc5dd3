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
