LO buffer flicker noise turned into switching jitter at ss
==========================================================

The first run of the model at every corner put the DSB noise figure at 6.6 dB at tt and 6.9 dB at ff, but at 14.2 dB at ss (-20 C, 1.62 V), against the specification's 10 dB. The buffer's own term was 18.9 in noise factor at ss against 0.56 at tt. Its noise referred to the first stage's input hardly moved (63 against 68 nV per root Hz at 1 MHz), but a 1 MHz source in series with that input reached the IF with 0.57 V/V at ss against 0.10 at tt. At ss the one-unit first and second stages gave a first-stage output of 0.08 to 1.36 V at 12 V/ns and a second stage loaded with a fanout of 3, so a slow shift of the first stage moved the edges at the switches by far more than at tt.

The first two stages were made larger, each variant run once through the model at ss, -20 C, 1.62 V (schematic, every other cell unchanged), and the buffer's power taken from its block bench at tt.

.. list-table::
   :header-rows: 1

   * - Stages (units)
     - Buffer noise (nV/rtHz)
     - Buffer transfer (V/V)
     - Buffer term
     - DSB NF (dB)
     - Buffer power at tt (mW)
   * - 1, 1, 3, 5
     - 63.1
     - 0.574
     - 18.9
     - 13.6
     - 5.22
   * - 2, 2, 3, 5
     - 46.4
     - 0.214
     - 1.32
     - 7.43
     - 5.74
   * - 2, 2, 4, 6
     - 46.4
     - 0.237
     - 1.62
     - 7.53
     - not run
   * - 3, 3, 3, 5
     - 39.3
     - 0.192
     - 0.75
     - 6.95
     - 6.24

The buffer now has stages of 3, 3, 3 and 5 units. The larger last stages of the third row sharpened the gate edges (16.6 against 14.2 V/ns) but not the first stage's, which is where the noise enters. The extra 1.0 mW keeps the whole cell within the specification's 14 mW at typical.
