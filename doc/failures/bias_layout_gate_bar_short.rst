IREF shorted to VLO in the bias layout
======================================

The first cut of the bias block's script strapped the gate contacts at both ends of every device with met1 bars that crossed the source stripes. On the start-up transistor (one 1 um finger at L 0.5) the bottom bar met the source's via, so LVS found IREF and VLO shorted, and the met1 spacing failed beside it. A finger with contacts at both ends is now strapped at the top only, the narrow start-up transistor is drawn with its top contact alone, and a short stripe takes its via along its whole length.
