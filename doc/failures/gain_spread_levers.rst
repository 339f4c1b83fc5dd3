Gain spread levers on the L 0.2 switches
========================================

The spread of release 0.3 was 2.06 dB on the extracted core. The three trim points agreed within 0.02 dB, so the spread was the corners' own movement about their trim points: +0.80 dB at ff, -20 C, 1.98 V and -1.26 dB at ff, 85 C, 1.62 V. The levers below were tried in experiment decks outside the project (transients of the conversion deck at fixed codes, tt 1000, ss 1001, ff 0101, every end and each corner's trim point). "Extracted" means the release 0.3 extraction with the named devices' lines replaced, every other device and parasitic kept.

Decomposition
-------------

The model's block runs (schematic, tt, code 1000) split the movement from -20 to 85 C at 1.62 V into M1's transconductance through the input network (-0.86 dB, gm at a fixed current falls 15 percent at tt and 22 percent at ff), the pair's conversion (-0.23 dB) and the load (+0.44 dB, the +0.5e-3 per K of res_high_po). A DC sweep of M1 at 2.2 mA and 0.3 V of drain voltage gives gm at 85 C over gm at -20 C of 0.85 at tt and 0.78 at ff for W 110 um, 0.85 and 0.78 for 55 um, and 0.82 and 0.73 for 30 um, so M1 sits near the width where gm holds best with temperature, and a higher inversion level makes it worse.

With the LO buffer and the core on separate supplies (extracted, tt), moving the buffer's supply from 1.62 to 1.98 V raises the gain by 0.39 dB at 85 C and 0.30 dB at -20 C, and the core's supply by 0.28 and 0.19 dB. At ss, 85 C and 1.62 V a larger LO swing lowers the gain (-0.21 dB from a buffer at 1.8 V), because the switches there run short of drain voltage.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Lever
     - Run
     - Largest rise, largest fall (dB)
     - Result
   * - VLO that follows the supply, VLO + k (VDD - 1.8 V), k 0.5 and 1.0
     - schematic, tt
     - supply movement at 85 C 0.95 and 1.69 dB, against 0.55 dB with a fixed VLO
     - worse: TAIL and M1's current (L 0.15 with drain-induced barrier lowering) rise with the supply. k -0.5 lowers the gain at 1.62 V by 0.3 dB.
   * - M1 at L 0.25 (Cadd 13 by 13 um) and at L 0.18, replicas alike
     - schematic, tt
     - +0.61, -0.79 and +0.55, -0.78, against +0.51, -0.67
     - worse: gm at a fixed current falls faster with temperature at a higher inversion level
   * - load in p-diffusion (res_generic_pd, W 5, L 17.8 um, 700 ohm, tc1 1.26e-3 per K)
     - extracted, every corner
     - +0.56, -1.41 (ss, 85 C, 1.62 V), sum 1.97
     - the slow corner's drop grows (sheet plus 15.7 percent), its IF common mode falls to 0.62 V and the switches lose drain voltage
   * - the same with RX 1.94 kohm (L 7.5)
     - extracted, every corner
     - +0.54, -1.35, sum 1.89
     - TAIL 20 mV lower gives back little
   * - load in n-diffusion (res_generic_nd, W 5, L 29.2 um, 700 ohm, tc1 1.42e-3 per K, sheet plus and minus 10 percent)
     - extracted, every corner
     - +0.53, -1.03 (ff, 85 C, 1.62 V), sum 1.56
     - taken
   * - n-diffusion load with Cc 9 by 9 um and 12.5 by 12.5 um
     - extracted, every corner
     - sums 1.70 and 1.81
     - Cc 10.5 by 10.5 um stays
   * - n-diffusion load with RX L 7.5 and L 9.5
     - extracted, every corner
     - sums 1.60 and 1.56
     - RX stays

The n-diffusion load raises the gain at 85 C by about 5 percent more than res_high_po and lowers it at -20 C by about 4 percent, which offsets part of M1's movement, and its smaller corner spread keeps the drop at ss, 85 C and 1.62 V near its release 0.3 value. The trim shunt stays res_high_po, so its share of the load moves with temperature by the difference of the two coefficients, which the conversion bench covers. The kit's n-diffusion model has no voltage coefficient, so the load's own distortion at the IF swing is not simulated.

What is left is the supply movement (0.5 to 0.7 dB at each temperature), half of it the LO swing at the switch gates, which follows the buffer's supply, and the temperature movement at ff, where gm falls fastest.
