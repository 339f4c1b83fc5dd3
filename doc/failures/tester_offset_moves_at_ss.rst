Tester's trim one code high at ss
=================================

Release 0.3 read the IF at codes 0000 and 1111 at 1 MHz into the 10 pF probe and a pad, and added fixed offsets for the application's 20 MHz into 1 pF, taken at tt (+0.147 dB at 0000, +0.403 dB at 1111). At ss with high resistors and capacitors it picked 1010 where the conversion bench picks 1001, and the part was trimmed to 22.87 dB against 23.11 dB (extracted).

Cause
-----

Two causes add up, and neither can be seen in two readings at one IF.

- The offsets hold the application's IF pole, whose time constant is the load's resistance times the node's own capacitance and the 1 pF. The resistance and the capacitance move with their corners, so the pole moves by about 20 percent between ss and ff. The span of the two readings is 4.16 to 4.19 dB at every corner, and their level moves with IREF and gm as well.
- The tester's RF path (Lg 6.5 nH behind the 150 fF pad) presents a source of about 98 + j112 ohm to the pin, and the application's bare pin 63 + j131 ohm. The ratio of the two gains then depends on the input impedance of the part, which follows Cgs and Cadd. An AC analysis of the extracted core puts the difference at 0.44 dB at ss and with high resistors and capacitors, 0.58 dB at tt and 0.71 dB at ff, more than half a code step either way.

Fix
---

- A third reading, code 0000 at a 20 MHz IF, falls about 3 dB below the 1 MHz one through the pole of the tester's own 10 pF. With the probe, the pads and the node's own capacitance known, it gives the load's conductance of the part, and the application's pole at 20 MHz into 1 pF follows from it (doc/datasheet.rst, production trim).
- The node's own capacitance, the small rise of the load's conductance from 1 to 20 MHz and the boards' gain difference are characterised on the application's board at tt by `make tester-trim`, which writes them to pitmix/tester_load.json.
- The tester's RF board gets a match (1.36 pF across the 50 ohm source, then 8.42 nH with a Q of 10 to the pad) that presents the application's source impedance to the pin behind its pad. The difference of the two RF paths is then 0.86 to 0.87 dB at every case of the AC analysis.

The cases of doc/sweeps/tester_trim.txt and tests/test_tester.py show the result, misses included.

On the final load and LO buffer `make tester-trim` ran all seven cases (48 transients, about 87 minutes on two ngspice processes). The tester picks the application's code at tt, ff, tt with resistors and capacitors high and low, and tt with IREF at 90 and 110 uA. At ss it picks 1001 where the application's procedure picks 1000. The application's board gives 23.124 dB at 1000 and 22.885 dB at 1001 there, 0.124 and 0.115 dB from the 23 dB target: the two codes straddle the target within 0.01 dB of each other, the application's law fit falls on one side and the tester's readings on the other. The case stays in tests/test_tester.py as a listed miss.
