Tester's trim one code high at ss
=================================

The tester's procedure reads the IF at 1 MHz into 10 pF and a pad, and adds fixed offsets for the application's 20 MHz into 1 pF, characterised at tt (+0.147 dB at code 0000, +0.403 dB at 1111). At ss with high resistors and capacitors the true offsets are -0.105 and +0.254 dB. The IF pole that they hold moves with the load's resistance and capacitance, so the procedure picks 1010 where the conversion bench picks 1001, and the part is trimmed to 22.87 dB against 23.11 dB (`make tester-trim`, doc/sweeps/tester_trim.txt, extracted). It is not mended. A correction computed from the load's resistance, which the two readings fix through A0 and k, is the first thing to try. This case stays in the table as a miss.
