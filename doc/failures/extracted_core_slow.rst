Extracted core ten times slower to simulate
===========================================

Magic's extraction gives one device a finger, so the drawn core had 389 transistors where the schematic has 40 multi-finger ones. The conversion deck then spent 22 s of 30 s loading the matrix for a 15 ns transient, against 3 s on the schematic, with the same number of time points, and one conversion run took about 22 minutes. KLU and a larger maximum step did not help. The switches now use 48 fingers of 7.2 um (the same area and L), and the bias replicas keep the switch finger, which leaves 273 devices.
