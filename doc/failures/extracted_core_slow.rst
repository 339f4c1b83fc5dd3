Extracted core ten times slower to simulate
===========================================

Magic's extraction gives one device a finger, so the drawn core had 389 transistors where the schematic has 40 multi-finger ones. The conversion deck then spent 22 s of 30 s loading the matrix for a 15 ns transient, against 3 s on the schematic, with the same number of time points, and one conversion run took about 22 minutes. KLU and a larger maximum step did not help. The switches now use 48 fingers of 7.2 um (the same area and L), and the bias replicas keep the switch finger, which leaves 273 devices.

With that, `.ci/run` still took 2061 to 2454 s against the 30 minute aim. Of the 1998 s of the models configuration's spec check, 1529 s would have been enough on 8 workers: the three start-up runs (about 700 s each) were queued after the 13 conversion runs and ran alone at the end. The start-up bench now comes first in the configuration. The conversion deck settles for 10 ns instead of 30 ns before its two IF periods (the tone moves by at most 0.009 dB on every waveform of that run, read again over both windows), and at 1.8 V and 27 C the trim point's run is the trimmed end. The trim switches' 60 fingers of 5 um became 30 of 10 um, with no higher on-resistance (the 7 to 100 um bin), at 17 um more core height. A larger maximum time step does not help: the step is set by the truncation error at the LO edges (16,900 points in 130 ns at both 10 and 20 ps).
