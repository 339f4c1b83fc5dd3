Load drop above its window with the LO running
==============================================

With M1 at 24 fingers (2.5 mA at the operating point) the IF common mode fell to 0.80 V once the LO ran, a load drop of 1.00 V against the 0.80 to 0.95 V window. The LO raises the mean TAIL voltage by about 80 mV, and M1's output conductance at L 0.15 (2.5 mS) turns that into 7 percent more current. M1 now has 22 fingers and the replica ratio is 22, which puts the drop at 0.93 V in the conversion run at typical.
