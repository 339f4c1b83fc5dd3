Drifting record passed as settled
=================================

``pitmix.measure.settle_time`` first took the final value from the last LO period alone. A first-order step with a 20 ns time constant, cut off at 60 ns while it was still 40 mV from its end value and moving about 2 mV/ns, was reported as settled at 59.3 ns against a 1 mV band instead of raising. The cause is that a window one period long (0.41 ns) sees less than 1 mV of that drift, so the band around its mean is always entered just before the end of the record. The default final window is now the last 5 percent of the record in whole periods, and that record raises. A drift that moves the waveform by less than the band within the final window still cannot be seen, so a slow bias node needs a final window that is long against its drift.
