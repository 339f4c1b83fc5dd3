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
     - 100 uA into the pin, within 10 percent. The pin sits at 0.83 V (ff, 85 C, 1.98 V) to 0.90 V (ss, -20 C, 1.62 V) in operation. Until the mirror starts it follows VDD and takes only what the source gives there, and the start-up relies on that rise, so the source must let the pin rise to within 0.2 V of VDD. On a 20 us ramp the pin peaks at 1.15 V at ss (1.19 V on mismatch samples) before the mirror starts, by 1.24 V of supply (ramp bench, extracted).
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

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - conversion gain after trim
     - at least 12 dB
     - 22.12 to 23.66 dB, 23.08 dB at typical
     - every corner end
     - extracted
   * - gain spread across corners
     - at most 2 dB
     - 1.54 dB
     - ff, 85 C, 1.62 V to ff, -20 C, 1.98 V
     - extracted
   * - largest rise plus largest fall about each corner's trim point (aim)
     - at most 1.5 dB
     - 1.54 dB (+0.53, -1.01), not met
     - ff
     - extracted
   * - conversion gain before trim
     - reported
     - 21.84 to 23.75 dB
     - every corner end
     - extracted
   * - S11, 2.40 to 2.48 GHz
     - at most -8 dB
     - -11.54 dB worst (-9.82 dB behind a 150 fF pad)
     - ss (ff)
     - extracted
   * - DSB noise figure at 1 MHz
     - at most 10 dB
     - 8.36, 8.54, 8.98 dB; exceeded at ss and ff at 85 C, 1.62 V
     - tt, ss, ff (the corners of the rows)
     - model
   * - IIP3
     - at least -12 dBm
     - -4.25, -5.34, -0.20 dBm
     - tt, ss, ff
     - model
   * - model against transistors
     - at most 1 dB
     - 0.37, 0.37, 0.48 dB
     - tt, ss, ff
     - model and extracted
   * - power
     - at most 14 mW
     - 13.27 mW
     - tt
     - extracted core, schematic LO buffer
   * - start-up
     - at most 1000 ns
     - 235, 299, 176 ns
     - tt, ss, ff
     - extracted
   * - saturation yield
     - at least 0.9
     - 1.0 (least M1 margin 0.163 V cold, 0.138 V hot)
     - ss, 1.62 V, 30 samples at each temperature, no RF input
     - extracted
   * - supply at which the bias starts on a 20 us ramp (project's row)
     - at most 1.40 V
     - 1.052, 1.200, 1.043 V; 1.240 V on the worst of ten samples
     - tt, ss, ff; ss, -20 C
     - extracted
   * - LO and 2 LO into the 50 ohm RF source (project's rows)
     - at most -47 dBm
     - -54.12 dBm worst (2 LO behind the pad)
     - ss
     - extracted
   * - input 1 dB compression point (recorded sweep)
     - at least -20 dBm
     - -19.9 dBm worst
     - ss, 85 C, 1.62 V
     - extracted

Every figure of this table except the compression point comes from the clean-clone CI run of this release (`.ci/run`, 1486 s on 8 cores, SIGNOFF OPEN for pitmix with only the P2 aim failing, SIGNOFF PASS for pitmix_core). The compression point comes from `make sweep-compression`.

Conversion gain
---------------

The gain is the differential IF voltage over the incident RF voltage at the 50 ohm input, read by a single-bin DFT at 20 MHz over two IF periods after 10 ns of settling (conversion bench, extracted, CI). The trim code is chosen at each process corner at 1.8 V and 27 C from the readings at codes 0000 and 1111 there (25.37 and 21.45 dB at tt, 25.28 and 21.57 dB at ss, 25.04 and 20.86 dB at ff) and held at that corner's supply and temperature ends. Code 0000 stands at least 2.04 dB above the 23 dB target at every trim point. The last column is the figure of the P2 measure: the largest rise is +0.53 dB and the largest fall -1.01 dB, both at ff, so the measure is 1.54 dB against the aim of 1.5 dB (signoff/pending). The default code at the ss and ff trim points, 1.8 V and 27 C, is not run; at tt it is the corner's own run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code after trim
     - Temperature (C)
     - Supply (V)
     - After trim (dB)
     - Before trim, code 0111 (dB)
     - After trim less the trim point (dB)
   * - tt
     - 1000
     - 27
     - 1.8
     - 23.08 (trim point)
     - 23.34
     - 0.00
   * - tt
     - 1000
     - -20
     - 1.62
     - 23.02
     - 23.27
     - -0.05
   * - tt
     - 1000
     - -20
     - 1.98
     - 23.47
     - 23.72
     - +0.39
   * - tt
     - 1000
     - 85
     - 1.62
     - 22.42
     - 22.68
     - -0.65
   * - tt
     - 1000
     - 85
     - 1.98
     - 23.10
     - 23.37
     - +0.03
   * - ss
     - 1000
     - 27
     - 1.8
     - 23.12 (trim point)
     - not run
     - 0.00
   * - ss
     - 1000
     - -20
     - 1.62
     - 22.99
     - 23.23
     - -0.13
   * - ss
     - 1000
     - -20
     - 1.98
     - 23.51
     - 23.75
     - +0.39
   * - ss
     - 1000
     - 85
     - 1.62
     - 22.23
     - 22.48
     - -0.89
   * - ss
     - 1000
     - 85
     - 1.98
     - 23.17
     - 23.42
     - +0.04
   * - ff
     - 0110
     - 27
     - 1.8
     - 23.13 (trim point)
     - not run
     - 0.00
   * - ff
     - 0110
     - -20
     - 1.62
     - 23.09
     - 22.82
     - -0.04
   * - ff
     - 0110
     - -20
     - 1.98
     - 23.66
     - 23.39
     - +0.53
   * - ff
     - 0110
     - 85
     - 1.62
     - 22.12
     - 21.84
     - -1.01
   * - ff
     - 0110
     - 85
     - 1.98
     - 22.82
     - 22.54
     - -0.31

.. image:: gain_corners.png

The trim range at the two ends where it is tightest is recorded in doc/sweeps/codes.txt: 25.52 to 21.44 dB over the 16 codes at ff, -20 C and 1.98 V (4.08 dB, steps 0.22 to 0.34 dB) and 24.34 to 20.71 dB at ss, 85 C and 1.62 V (3.63 dB, steps 0.20 to 0.29 dB), the gain falling with every code (`make sweep-codes`, extracted). Against the IF the gain at typical is 0.20 dB higher at 1 MHz than at 20 MHz and 0.58 dB lower at 40 MHz (`make sweep-if`, doc/sweeps/if.txt, extracted). IREF 10 percent low or high moves the trimmed gain by -0.33 to +0.27 dB at tt, ss (-20 C, 1.62 V) and ff (85 C, 1.98 V) (`make sweep-iref`, doc/sweeps/iref.txt, extracted). At the crossings of resistors against transistors the gain reads 22.42 dB at ss with low resistors, -20 C, 1.62 V and 21.68 dB at ff with high resistors, 85 C, 1.62 V (`make sweep-crossings`, doc/sweeps/crossings.txt, extracted).

Input match
-----------

The s11 bench drives the cell from 50 ohm with the LO held at its crossing bias. The worst S11 from 2.40 to 2.48 GHz is -15.26 dB at tt, -11.54 dB at ss and -18.14 dB at ff on a bare pin with Lg 8.5 nH, and -10.75, -10.08 and -9.82 dB behind 150 fF of pad with Lg 6.5 nH (s11 and s11_pad benches, extracted, CI). `make check` writes the input's one-port at each corner, bare and behind the pad, as Touchstone files under build/touchstone for the integrator (pitmix/rfport.py, scikit-rf); the plot below is drawn from them through the board's inductors.

.. image:: s11.png

LO leakage
----------

With no RF tone the cell still puts the LO and its harmonics back on its pins. The pair's commutated DC current carries the LO onto the IF pins, and TAIL, which dips at every crossing of the switch gates, reaches RF_IN at twice the LO through Cgd of M1, G1 and C1. The LO buffer's last stage rises faster than it falls, so the gates cross near their high level and the dip stays shallow (doc/failures/lo2_leakage_at_rf_in.rst).

The leakage bench reads the power delivered into the 50 ohm RF source resistor and the IF amplitudes by single-bin DFTs over 20 LO periods after 10 ns of settling, at reltol 1e-6, with the trim code at 0111. The project's rows hold each of the four RF_IN figures to -47 dBm, the receiver spurious emission limit from 1 to 12.75 GHz of the European standard for 2.4 GHz wideband transmission systems. The figures below come from the leakage bench in CI (extracted). The IF amplitudes are peak values into the 1 pF loads, with the common mode taken as the mean of the two pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - LO at RF_IN, bare pin (dBm)
     - -82.58
     - -82.34
     - -80.39
   * - 2 LO at RF_IN, bare pin (dBm)
     - -59.57
     - -54.71
     - -58.55
   * - LO at RF_IN, behind the pad (dBm)
     - -83.10
     - -82.72
     - -81.10
   * - 2 LO at RF_IN, behind the pad (dBm)
     - -59.17
     - -54.12
     - -58.29
   * - largest empty bin at RF_IN, bare and pad (dBm)
     - -121.3, -121.6
     - -130.2, -130.0
     - -106.9, -107.1
   * - LO at the IF pins, differential (mV)
     - 83.5
     - 77.9
     - 94.3
   * - LO at the IF pins, common mode (mV)
     - 0.16
     - 0.09
     - 0.26
   * - 2 LO at the IF pins, differential (mV)
     - 0.16
     - 0.19
     - 0.14
   * - 2 LO at the IF pins, common mode (mV)
     - 7.65
     - 7.35
     - 7.25

The LO at RF_IN is set by the balance of the two LO phases and rises quickly when they leave antiphase, while the second harmonic hardly moves. The recorded sweep `make sweep-lophase` (doc/sweeps/lophase.txt, extracted) moves the phase of LO_N alone at every corner. Its rows at 0 degrees agree with the CI figures above within 0.1 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase error (degrees)
     - LO, bare (dBm)
     - LO, pad (dBm)
     - 2 LO, bare (dBm)
     - 2 LO, pad (dBm)
   * - tt
     - 0
     - -82.57
     - -83.09
     - -59.64
     - -59.24
   * - tt
     - 5
     - -61.39
     - -61.91
     - -59.53
     - -59.13
   * - tt
     - 10
     - -54.99
     - -55.50
     - -59.16
     - -58.76
   * - ss
     - 0
     - -82.32
     - -82.70
     - -54.74
     - -54.15
   * - ss
     - 5
     - -62.67
     - -63.03
     - -54.72
     - -54.13
   * - ss
     - 10
     - -56.21
     - -56.58
     - -54.64
     - -54.04
   * - ff
     - 0
     - -80.34
     - -81.05
     - -58.55
     - -58.29
   * - ff
     - 5
     - -58.17
     - -58.88
     - -58.26
     - -58.00
   * - ff
     - 10
     - -51.80
     - -52.51
     - -57.39
     - -57.13

A run at reltol 1e-7 and a 5 ps step at tt reads the same four figures within 0.002 dB, and its empty bins stand where those of the reltol 1e-6 run do, near -121 dBm. Those bins therefore hold a residue of the circuit's own settling rather than the simulator's error. Every figure at RF_IN stands at least 26 dB over the largest empty bin of its run (ff, where the bins read -107 dBm).

Noise figure
------------

The DSB noise figure at a 1 MHz IF is an estimate of the model from `.noise` densities of the schematic cells with the drawn wiring, at the code that the model's own trim picks (model bench, CI).

.. list-table::
   :header-rows: 1

   * - Term (share of the noise factor)
     - tt
     - ss
     - ff
   * - F_M1 of eq. 2.20
     - 1.39
     - 1.37
     - 1.48
   * - inductor losses (F_R less 1) and R_A
     - 0.33
     - 0.28
     - 0.40
   * - switches' thermal noise
     - 0.24
     - 0.30
     - 0.28
   * - load and trim resistors
     - 0.20
     - 0.17
     - 0.25
   * - switches' flicker noise
     - 2.65
     - 2.81
     - 3.19
   * - Rb at the switch gates
     - 2.04
     - 2.21
     - 2.28
   * - LO buffer
     - 0.01
     - 0.01
     - 0.03
   * - DSB noise figure (dB), row at most 10
     - 8.36
     - 8.54
     - 8.98
   * - model trim code
     - 0111
     - 0111
     - 0101

The model trims on its own gains, one or two codes below the conversion bench's on the extracted core (0111 at tt and ss, 0101 at ff, against 1000, 1000 and 0110), because its code-0000 reading is lower. Its 20 MHz gain at the default code agrees with a conversion transient of the extracted core within 0.37, 0.37 and 0.48 dB at tt, ss and ff (row model_agreement, CI).

The switches' own flicker noise and Rb at the switch gates set most of the figure at every corner, both through the simulated gate-to-IF transfer. The stretch row of 8 dB is missed at every corner. At ss, 85 C and 1.62 V, which is not a corner of the rows, the model reads 10.79 dB (`signoff sim signoff/pitmix.toml model --corner ss --at temp=85`), over the 10 dB that the row holds at the corners, with the switch flicker (4.21) and Rb (4.72) terms larger than at the ss corner (2.81 and 2.21). The LO at the gates is nearly the same there (0.483 V and 9.9 V/ns against 0.493 V and 9.9 V/ns), while Rb's noise at the gates rises from 5.5 to 6.7 nV per root hertz with temperature and the model's gain falls by 0.77 dB, so more of the IF noise counts against the source; the split between these was not run apart. At 85 C and 1.62 V the noise figure also exceeds 10 dB at ff and reaches about 10 dB at tt, so an integrator who needs 10 dB over the whole supply and temperature range should not rely on this release.

.. image:: model_nf.png

Linearity
---------

IIP3 for two tones 1 MHz apart comes from the model (model bench, schematic cells with the drawn wiring): M1's Volterra kernels through the degenerated input, with its curvature taken under the pair at the LO's gate levels, and the pair with its output from their conversion of one tone at TAIL at four levels, fitted with the fifth order kept apart, added to M1's third order with its phase, for both products (doc/model.rst). It reads -4.25 dBm at tt, -5.34 dBm at ss and -0.20 dBm at ff (CI), and -8.35 dBm at ss, 85 C and 1.62 V (`signoff sim signoff/pitmix.toml model --corner ss --at temp=85`, run before the pair's compression currents were rounded to six digits, within the model's 0.05 dB resolution of IIP3), all above the specification's -12 dBm.

Two-tone transients on the extracted core check it (`make sweep-twotone`, doc/sweeps/twotone.txt, reltol 1e-6, tones 2.450 and 2.451 GHz, LO 2.430 GHz, 1 us after 10 ns, the trimmed codes). The table gives the intercept from the larger product at each level, and the slope of that product to the next level.

.. list-table::
   :header-rows: 1

   * - End
     - -36 dBm a tone
     - -33 dBm
     - -30 dBm
     - -27 dBm
     - -24 dBm
     - model
   * - tt, 27 C, 1.8 V, code 1000
     - -5.61 (2.40)
     - -4.72 (2.77)
     - -4.40 (2.92)
     - -4.32 (3.02)
     - -4.42
     - -4.25 (code 0111)
   * - ss, -20 C, 1.62 V, code 1000
     - -6.26 (2.73)
     - -5.87 (2.95)
     - -5.81
     - not run
     - not run
     - -5.34 (code 0111)
   * - ss, 85 C, 1.62 V, code 1000
     - -9.90 (2.81)
     - -9.64 (3.16)
     - -9.94
     - not run
     - not run
     - -8.35 (code 0111)

Figures are IIP3 in dBm, with the larger product's slope to the next level in dB a dB in brackets. The third order acts alone (slope 3.0 within 0.1, the larger product at least 15 dB over the empty bins) from -30 to -27 dBm at tt and from -33 to -30 dBm at ss, -20 C, and there the model agrees within 0.15 dB (tt) and 0.53 dB (ss, -20 C). At ss, 85 C and 1.62 V no two levels qualify (2.81 and 3.16 dB a dB), and the model is 1.3 to 1.6 dB above the transistors at every level. That comparison misses the 1 dB that the model is held to and stands in signoff/pending (doc/failures/iip3_model_optimistic_ss_hot.rst). The transistors themselves meet the iip3 row there with 2.06 dB to spare. At tt the products below -30 dBm do not rise 3 dB a dB: the lower product at 19 MHz falls less than the upper one at low levels, and the two higher levels at tt were added to find the clean range.

The input 1 dB compression point comes from one tone swept in level at 20 MHz IF (`make sweep-compression`, doc/sweeps/compression.txt, extracted, trimmed codes). The radio's highest input is -20 dBm.

.. list-table::
   :header-rows: 1

   * - End
     - Gain at -40 dBm (dB)
     - Change at -20 dBm (dB)
     - Input 1 dB compression point
   * - tt, 27 C, 1.8 V
     - 23.08
     - -0.24
     - -15.2 dBm
   * - ss, -20 C, 1.62 V
     - 22.99
     - -0.36
     - -16.9 dBm
   * - ss, 85 C, 1.62 V
     - 22.23
     - -0.96
     - -19.9 dBm
   * - ff, 85 C, 1.98 V
     - 22.82
     - -0.18
     - -13.5 dBm
   * - ff, 85 C, 1.62 V
     - 22.12
     - -0.31
     - -16.2 dBm

Every end compresses above -20 dBm, but ss at 85 C and 1.62 V only by 0.1 dB: at -20 dBm it has lost 0.96 dB, and its IF common mode has fallen from 0.67 to 0.63 V. The switches' drains, which sit at the IF common mode, set it.

Power and start-up
------------------

The supply power at typical is 13.27 mW, of which the LO buffer takes about 6.8 mW (power bench, extracted core, CI, and the buffer's block bench, schematic). The start-up bench ramps VDD in 50 ns with the LO running and times the settling of M1's gate bias, the switch gates, TAIL and the buffer amplitude. It reads 235 ns at tt, 299 ns at ss and 176 ns at ff against the specification's 1000 ns (startup bench, extracted, CI).

On a slow ramp (0 to the corner's supply in 20 us, LO off) the reference current and VG reach their operating point by 1.052 V of supply at tt, 1.200 V at ss and 1.043 V at ff, and by 1.240 V on the worst of ten mismatch samples at ss, -20 C, against the project's limit of 1.40 V (ramp bench, extracted, CI). Until the mirror starts, the IREF pin follows VDD and peaks at 1.15 V at ss (1.00 V at tt, 0.87 V at ff), so the reference source must let the pin rise to within 0.2 V of VDD. With no RF input and IREF 10 percent high at ss, 85 C and 1.62 V, M1 keeps 0.195 V of margin and the switches 0.141 V (headroom_iref, CI).

Production trim
---------------

The load code is chosen at production test at 1.8 V and 27 C, and TRIM3..TRIM0 hold it afterwards. The tester's RF board matches the pad (1.36 pF across the 50 ohm source, then 8.42 nH with a Q of 10 to the 150 fF pad), so that the pin sees the application's source impedance, and drives a -40 dBm tone at 2.450 GHz. Each IF pin is loaded by a 150 fF pad and the tester's 10 pF probe. The tester reads the differential IF amplitude three times, with the LO at the tone less the IF: code 0000 and code 1111 at a 1 MHz IF, and code 0000 again at a 20 MHz IF, where the probe's own pole takes about 3 dB. The procedure (`python3 -m pitmix.tester 0@1=VOLTS 15@1=VOLTS 0@20=VOLTS`, pitmix/tester.py) finds the part's load conductance at both codes and its IF current from those readings, with the node's own capacitance known, carries them to the application's 20 MHz into 1 pF, fits the shunt law A(code) = A0 / (1 + k code) and returns the code whose gain is nearest 23 dB. The node's capacitance (2.554 pF a pin), the load's small rise in conductance from 1 to 20 MHz and the two boards' gain difference (+0.855 dB) come from `make tester-trim` on the application's board at tt (pitmix/tester_load.json, generated). A missing, repeated or non-positive reading, or a 20 MHz reading that no load resistance gives, stops it with an error.

The cases below come from `make tester-trim` on the final cells (doc/sweeps/tester_trim.txt, extracted, 1.8 V, 27 C, 48 transients). "Application" is the conversion bench's own procedure on its readings at 20 MHz into 1 pF.

.. list-table::
   :header-rows: 1

   * - Case
     - Application code
     - Gain (dB)
     - Tester code
     - Gain (dB)
     - Result
   * - tt
     - 1000
     - 23.08
     - 1000
     - 23.08
     - same code
   * - ss, resistors and capacitors high
     - 1000
     - 23.12
     - 1001
     - 22.88
     - listed miss
   * - ff, resistors and capacitors low
     - 0110
     - 23.13
     - 0110
     - 23.13
     - same code
   * - tt, resistors and capacitors high
     - 1001
     - 23.04
     - 1001
     - 23.04
     - same code
   * - tt, resistors and capacitors low
     - 0110
     - 23.13
     - 0110
     - 23.13
     - same code
   * - tt, IREF 90 uA
     - 0111
     - 23.02
     - 0111
     - 23.02
     - same code
   * - tt, IREF 110 uA
     - 1001
     - 23.08
     - 1001
     - 23.08
     - same code

At ss the codes 1000 and 1001 read 23.124 and 22.885 dB on the application's board, 0.124 and 0.115 dB from the target: they straddle it within 0.01 dB of each other, and the two procedures fall on opposite sides (doc/failures/tester_offset_moves_at_ss.rst). The tester's code is as near the target there, but it is not the application's, so tests/test_tester.py keeps the case as a listed miss. With the tester's codes the ss corner's ends move down by about 0.23 dB. Its lowest end, 85 C and 1.62 V, reads 21.999 dB at 1001 (doc/sweeps/codes.txt, extracted) and becomes the lowest of all, so the spread across corners is 23.664 less 21.999, 1.67 dB, against 1.54 dB with the application's codes; both meet the specification's 2 dB.

Layout
------

The drawn core is 206.6 by 207.9 um (doc/layout.rst), clean in Magic and KLayout DRC and matched by netgen (`signoff run signoff/pitmix_core.toml` after the load went to n-diffusion).

.. image:: layout.png

Limits of what was run
----------------------

- The LO buffer is a schematic with 20 fF of estimated route on each output. Its recorded LO sweep shows that at ss, -20 C and 1.62 V it needs at least 0.3 V of LO peak: it loses 4.0 dB at 0.2 V and stops switching at 0.15 V (doc/sweeps/lo.txt, doc/failures/lobuf_stops_at_low_lo_cold_ss.rst). Every other corner end holds its gain within 0.08 dB down to 0.1 V, except tt at -20 C and 1.62 V, which loses 2.1 dB at 0.1 V.
- The noise figure and IIP3 are model figures on schematic cells with the drawn core's wiring. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. At 85 C and 1.62 V, outside the corners of the rows, it reads 10.79 dB at ss, exceeds 10 dB at ff and reaches about 10 dB at tt.
- The model's IIP3 agrees with two-tone transients on the extracted core within 0.15 dB at tt and 0.53 dB at ss, -20 C, and is 1.3 to 1.6 dB above them at ss, 85 C and 1.62 V (signoff/pending). The transients ran at the trimmed codes, the model at its own.
- The input 1 dB compression point is -19.9 dBm at ss, 85 C and 1.62 V, 0.1 dB inside the radio's highest input of -20 dBm. It was run at five ends, not at all twelve.
- At the radio's highest input of -20 dBm, the switches' margin at the LO crossing falls below the 50 mV that the saturation row asks, at ss, 85 C and 1.62 V.
- The gain spread across corners meets 2 dB at 1.54 dB (1.67 dB with the tester's codes), and the P2 measure misses the aim of 1.5 dB by 0.04 dB (signoff/pending).
- The tester's procedure picks the application's code in six of its seven cases; at ss it picks the neighbouring code, 0.24 dB lower, which lies as near the target.
- The trim switches' gate drive is checked by a row at tt only (0.742 V against 0.65 V). At ff, -20 C the oppoint bench read 0.631 V at 1.62 V and 0.643 V at 1.98 V, under the plan's 0.65 V (doc/cells.rst). The codes sweep at ff, -20 C and 1.98 V keeps every step between 0.22 and 0.34 dB and the gain falling with every code; at 1.62 V the codes were not swept.
- The LO leakage was read at the trim code 0111 and at the corners' own supply and temperature only, on a schematic LO buffer whose drawn routes and matching will move the LO at RF_IN.
- The kit's n-diffusion resistor has no voltage coefficient, so the load's own distortion at the IF swing is not simulated.
- Mismatch was run only for saturation_yield (30 samples at each temperature at ss and 1.62 V) and for the ramp start (10 samples at ss, -20 C and 1.62 V).
- The default code at the ss and ff trim points (1.8 V, 27 C) was not run.
