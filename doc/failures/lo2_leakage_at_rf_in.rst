Second LO harmonic at RF_IN over the limit at ss
=================================================

The first runs of the leakage bench put the second LO harmonic (4.86 GHz) into the 50 ohm RF source at -49.9 dBm at tt, -47.7 dBm at ss and -48.0 dBm at ff on a bare pin, and at -47.04 dBm at ss behind the pad, against -47 dBm, the receiver spurious emission limit from 1 to 12.75 GHz of the European standard for 2.4 GHz wideband transmission systems (leakage bench, extracted, reltol 1e-6). The LO itself stood near -79 dBm.

Cause
-----

The pair acts as a source follower of the higher switch gate, so TAIL dips at every crossing of the gates and moves at twice the LO. At ss it carried 70 mV of 4.86 GHz. M1's Cgd couples that into G1 (5.8 mV), and C1, Lg and the source carry it out of RF_IN. At the gate node Cgs and Cadd to RF_LS take most of the injected current, and the Lg branch's share is set by the input match, so the path itself offers no lever that leaves the match, the gain and the noise alone.

The dip's depth is the distance from the gates' high level to the level at which they cross, less the step in Vgs between full and half current. The buffer's rising and falling edges were equal, so the gates crossed near their mean (1.02 V at ss against a high level of 1.29 V) and the dip was about 0.2 V deep. A slower edge widens the dip, which is why ss was the worst corner (9.5 V/ns against 13.5 V/ns at tt).

Attempt 1: make-before-break LO edges
-------------------------------------

A last buffer stage with more pull-up than pull-down makes LOB rise faster than it falls, so the rising gate reaches its high level before the falling one has left it, and the gates cross nearer the top. The differential slope at the crossing, which sets the gain and the switches' noise, stays nearly the same. Each variant ran once through the leakage deck at ss behind the pad with probes on TAIL and the gates (extracted core, every other cell unchanged).

.. list-table::
   :header-rows: 1

   * - Last stage (pull-up, pull-down units)
     - 2 LO at RF_IN (dBm)
     - 2 LO at TAIL (mV)
     - Gate crossing, high level (V)
     - Gate slope (V/ns)
     - Supply current (mA)
   * - 5, 5 (before)
     - -47.04
     - 69.7
     - 1.024, 1.289
     - 9.5
     - 6.17
   * - 6, 5
     - -49.33
     - 53.8
     - 1.046, 1.272
     - 9.8
     - 6.30
   * - 8, 5
     - -54.15
     - 31.0
     - 1.088, 1.247
     - 10.0
     - 6.49
   * - 10, 5
     - -56.32
     - 24.2
     - 1.122, 1.231
     - 9.4
     - 6.65
   * - 7, 4
     - -53.36
     - 33.8
     - 1.075, 1.242
     - 9.0
     - 6.31
   * - 7, 3
     - -55.51
     - 26.1
     - 1.080, 1.217
     - 7.6
     - 6.16
   * - 8, 8
     - -51.28
     - 43.5
     - 1.070, 1.277
     - 12.1
     - not read
   * - 8, 8 and stage 3 of 5 units
     - -49.98
     - 50.4
     - 1.041, 1.289
     - 13.7
     - not read

Fewer pull-down units cost gate slope, and a stronger third stage moved the crossing back down. The 8, 5 stage was taken: three pull-up units (MPUP, MPUN) beside the last stage of each chain.

Result and cost
---------------

The rows now hold at every corner with 7 dB or more to spare. The worst figure is -54.15 dBm at ss behind the pad. The costs and side effects were read on this design against the last whole signoff run of the previous buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Run
   * - power at tt
     - 12.65 mW
     - 13.27 mW
     - power bench, extracted
   * - buffer power at tt
     - 6.24 mW
     - 6.84 mW
     - lobuf_tb block bench, schematic
   * - conversion gain at tt after trim (code 1000)
     - 23.13 dB
     - 23.06 dB
     - conversion bench, extracted
   * - lowest and highest gain at the tt ends
     - 22.23, 23.77 dB
     - 22.20, 23.70 dB
     - conversion bench, extracted
   * - DSB noise figure at tt, ss, ff
     - 6.39, 6.95, 6.80 dB
     - 6.31, 6.78, 6.87 dB
     - model bench
   * - IIP3 at tt, ss, ff
     - -4.43, -12.09, -2.68 dBm
     - -4.25, -11.31, -2.47 dBm
     - model bench
   * - M1 and switch margins at ss, 85 C, 1.62 V, IREF 110 uA
     - 0.180, 0.172 V
     - 0.200, 0.150 V
     - headroom_iref bench, extracted
   * - tail_margin, lo_amplitude, lo_slope at tt
     - 0.194 V, 2.99, 13.5 V/ns
     - 0.216 V, 3.08, 13.6 V/ns
     - oppoint bench, extracted
   * - start-up at ss
     - 526 ns
     - 526 ns
     - startup bench, extracted
   * - 2 LO common mode at the IF pins at tt
     - 4.3 mV
     - 7.8 mV
     - leakage bench, extracted

TAIL now sits higher at the crossing, so M1 gains 20 mV of margin there and the switches lose about as much, and the model's IIP3 at ss, which the stack's headroom sets, rises past the specification's -12 dBm. The buffer power leaves 0.73 mW below the specification's 14 mW at typical. S11 is unchanged, because its benches hold the LO at its crossing bias. The conversion bench ran at tt only, so the gain spread across corners was not read again.
