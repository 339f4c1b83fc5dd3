Model's IIP3 moving by 0.05 dB from one run to the next
=======================================================

Once the model bench ran its pair compression transients side by side, two clean-clone CI runs of the same tree read IIP3 -4.2652 and -4.2704 dBm at tt, -5.3441 and -5.3781 dBm at ss, and -0.2231 and -0.1738 dBm at ff. Every other figure matched to the last digit. The two runs' decks differed only in the last digit of the RF current at TAIL (0.0002109613506268698 against ...699 A): g_m1, which sets those currents, came out one bit apart from one run to the next, and ngspice took other time steps on the perturbed source. The pair's cubic fit rests on compressions of a few hundredths of a dB at the lower levels, so that change of time steps moved the pair's intercept by up to 0.05 dB.

Fix: the compression currents are rounded to six digits, as every other source value in the model's decks is printed, and the fit uses the rounded values. The decks, and with them the figures, then repeat exactly. The 0.05 dB is kept as the model's own resolution of IIP3 in doc/model.rst.
