Extracted core ten times slower to simulate
===========================================

Magic's extraction gives one device a finger, so the drawn core had 389 transistors where the schematic has 40 multi-finger ones. The conversion deck then spent 22 s of 30 s loading the matrix for a 15 ns transient, against 3 s on the schematic, with the same number of time points, and one conversion run took about 22 minutes. KLU and a larger maximum step did not help. The switches now use 48 fingers of 7.2 um (the same area and L), and the bias replicas keep the switch finger, which leaves 273 devices.

With that, `.ci/run` still took 2061 to 2454 s against the 30 minute aim. Of the 1998 s of the models configuration's spec check, 1529 s would have been enough on 8 workers: signoff queues the runs in the order of the rows, so the three start-up runs (about 700 s each) came after the 13 conversion runs and ran alone at the end, and listing the start-up bench first in the configuration did not change that. The conversion deck now settles for 10 ns instead of 30 ns before its two IF periods (the tone moves by at most 0.009 dB on every waveform of that run, read again over both windows), and at 1.8 V and 27 C the trim point's run is the trimmed end. The trim switches' 60 fingers of 5 um became 30 of 10 um, with no higher on-resistance (the 7 to 100 um bin), at 17 um more core height. With these, `.ci/run` on a clean clone took 1722 s, 650 s of it in the start-up runs at the end. The start-up deck, which judges settling to 10 mV, now runs at reltol 1e-3: against 1e-4 its settling times moved by 0.2 ns at tt and 2 ns at ss (525.55 against 524.84 ns for M1's gate), with 40 % of the time points. A larger maximum time step does not help either deck: the step is set by the truncation error at the LO edges (16,900 points in 130 ns at both 10 and 20 ps).

Release 0.4 added the slow-ramp bench, the LO leakage bench at reltol 1e-6 and a model bench with the drawn wiring and four compression runs, and its first clean-clone `.ci/run` took 1984 s, over the 30 minutes again (two recorded two-tone runs shared the machine for its first 20 minutes). The spec check took 1290 s and the faults 638 s, all of it the Cadd fault's three model runs. Each model run spent 379 s in its 1 us noise-transfer transient and 234 s in four compression transients one after the other. The corner's block figures now come from the short LO transient, as they do at the trim point and in the agreement bench; the 1 us transient serves only the two noise transfers and runs beside the rest of the corner in a folder of its own, and the four compression transients run side by side, each in its own folder. One model run at tt then took 383 s instead of about 660 s, and its figures moved by at most 0.03 dB (noise figure 8.362 against 8.360 dB, IIP3 -4.27 against -4.30 dBm, gain 22.968 against 22.971 dB; model bench, `signoff sim` at tt).
