pitmix datasheet
================

pitmix is a 2.45 GHz merged LNA and single-balanced mixer hard macro for SKY130 (sky130A), for the receive path of a low-IF Bluetooth radio. An inductively degenerated M1 with an added gate-source capacitance Cadd converts the RF voltage into a current and feeds a current-commutating switch pair directly. The pair drives fixed resistor loads with a 4-bit DC-free trim shunt between the outputs, a CMOS LO buffer drives the pair, and a cascoded mirror biases M1 and the pair from a 100 uA reference. The core (transconductor, pair, load and bias) is drawn and extracted. The LO buffer is a schematic with estimated routes to the core.

Every figure below names its run and its source: extracted (the drawn core's extraction, capacitance only, with the schematic LO buffer), schematic (the leaf cells as drawn in xschem) or model (pitmix/model.py on block simulations of the schematic cells, doc/model.rst). "CI" is `.ci/run` on a clean clone, which runs `signoff run` on every configuration in signoff/.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - RF_IN
     - input
     - RF from the 50 ohm source through Lg: 8.5 nH for a bare pin, 6.5 nH behind 150 fF of pad and ESD capacitance, Q of 10. DC is blocked inside by C1.
   * - RF_LS
     - inout
     - source of M1, to VSS through Ls (0.9 nH, Q of 10). Carries the core current.
   * - LO_P, LO_N
     - input
     - antiphase LO sines at 2.45 GHz less the IF, each through 50 ohm, 0.4 V peak open-circuit
   * - IF_P, IF_N
     - output
     - differential IF into 1 pF from each pin to VSS
   * - IREF
     - input
     - 100 uA into the pin, within 10 percent
   * - TRIM3..TRIM0
     - input
     - static load code at CMOS levels of VDD, 0111 before trim
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - RF
     - 2.40 to 2.48 GHz, -40 dBm for the gain figures
   * - IF
     - 20 MHz on the transistor benches, 1 MHz for the noise figure, 1 to 40 MHz recorded
   * - Corners
     - tt (1.8 V, 27 C), ss with high resistors and capacitors (1.62 V, -20 C), ff with low ones (1.98 V, 85 C), and each at 1.62 and 1.98 V, -20 and 85 C for the gain

Summary
-------

GAIN_SUMMARY

Conversion gain
---------------

The gain is the differential IF voltage over the incident RF voltage at the 50 ohm input, read by a single-bin DFT at 20 MHz over two IF periods after 10 ns of settling (conversion bench, extracted, CI). The trim code is chosen at each process corner at 1.8 V and 27 C and held at that corner's supply and temperature ends.

GAIN_TABLE

.. image:: gain_corners.png

The trim range at the two ends where it is tightest is recorded in doc/sweeps/codes.txt: 25.48 to 21.42 dB over the 16 codes at ff, -20 C and 1.98 V, and 24.27 to 20.66 dB at ss, 85 C and 1.62 V, every step between 0.20 and 0.33 dB and the gain falling with every code (`make sweep-codes`, extracted). Against the IF the gain at typical is flat within 0.2 dB from 1 to 20 MHz and 0.56 dB down at 40 MHz (`make sweep-if`, extracted). IREF 10 percent low or high moves the trimmed gain by at most 0.33 dB at any corner (`make sweep-iref`, extracted).

Input match
-----------

S11_TEXT

.. image:: s11.png

Noise figure
------------

The DSB noise figure at a 1 MHz IF is an estimate of the model from `.noise` densities of the schematic cells, at the code that the model's own trim picks (model bench, CI).

NF_TABLE

At ss, 85 C and 1.62 V, which is not a corner of the rows, the model reads 8.4 dB (model bench run with `--at vdd=1.62 --at temp=85`, this release). The switches' own flicker noise and Rb set most of the figure at every corner. The first two LO buffer stages were enlarged for this row (doc/failures/lobuf_flicker_jitter_at_ss.rst).

.. image:: model_nf.png

Linearity
---------

IIP3_TEXT

Power and start-up
------------------

POWER_TEXT

Production trim
---------------

The load code is chosen at production test at 1.8 V and 27 C, and TRIM3..TRIM0 hold it afterwards. The tester drives RF_IN through 50 ohm and the pad path of the pin table (Lg 6.5 nH, 150 fF of pad and ESD capacitance, Ls 0.9 nH) with a -40 dBm tone at 2.450 GHz and the LO at 2.449 GHz. Each IF pin is loaded by a 150 fF pad and the tester's 10 pF probe, and the differential amplitude of the 1 MHz IF is read at codes 0000 and 1111. The procedure (`python3 -m pitmix.tester 0=VOLTS 15=VOLTS`, pitmix/tester.py) adds a fixed offset to each reading for the application's conditions (bare pin, 20 MHz into 1 pF), +0.147 dB at 0000 and +0.403 dB at 1111, fits the shunt law A(code) = A0 / (1 + k code) and returns the code whose gain is nearest 23 dB. A missing reading, a reading that is not a positive number, a reading at another code, or two readings less than 0.05 dB apart stop it with an error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tester code
     - Conversion bench code
     - Gain at the tester code (dB)
   * - tt
     - 1000
     - 1000
     - 23.13
   * - ss
     - 1010
     - 1001
     - 22.87
   * - ff
     - 0101
     - 0101
     - 23.11

The offsets were characterised at tt (`make tester-trim`, doc/sweeps/tester_trim.txt, extracted, 1.8 V, 27 C). The load's resistance and capacitance move them by up to 0.25 dB at ss and ff, so the tester can choose one code away from the application's own optimum, as it does at ss, where the part is then trimmed 0.24 dB low. Its runs were made while the LO buffer's first stages changed, and they were not repeated on the final buffer.

Layout
------

The drawn core is 197.7 by 201.9 um (doc/layout.rst), clean in Magic and KLayout DRC and matched by netgen (pitmix_core configuration, CI).

.. image:: layout.png

Limits of what was run
----------------------

- The LO buffer is a schematic with 20 fF of estimated route on each output. Its recorded LO sweep shows it stops switching below 0.2 V of LO at ss, -20 C and 1.62 V (doc/sweeps/lo.txt, doc/failures/lobuf_stops_at_low_lo_cold_ss.rst).
- The noise figure and IIP3 are model figures on schematic cells. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis.
- The model's IIP3 was checked against two-tone transients at typical and at ss, 85 C and 1.62 V only, and those transients ran on the LO buffer before its first stages grew.
- The gain spread across corners is 2.08 dB against the specification's 2 dB and stays listed as unmet (doc/failures/gain_spread_extracted.rst).
- Mismatch was run only for saturation_yield (30 samples at each temperature at ss and 1.62 V).
