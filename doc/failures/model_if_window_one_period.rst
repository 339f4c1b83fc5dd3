Model's pair conversion read over one IF period
===============================================

The first cut of the model read the pair's conversion of a small RF current at TAIL over one IF period (50 ns) after the settling, and got 0.592 at tt. Over a whole microsecond the same run gave 0.535, and the IF periods read one at a time alternated between 0.59 and 0.47. The RF at 2.45 GHz and the LO at 2.43 GHz share a period of 100 ns, so one IF period holds 121.5 LO cycles and the switches' large current at the LO frequency leaks into the 20 MHz bin. The model now reads two IF periods (100 ns), as the conversion deck does, which put its trim-point gains 0.88 dB lower and within 0.3 dB of the drawn core's.
