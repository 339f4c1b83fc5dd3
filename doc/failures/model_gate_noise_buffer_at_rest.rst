Switch-gate noise read with the LO buffer resting at its trip point
===================================================================

The model's first `.noise` run of the differential switch-gate voltage v(gp, gn) at 1 MHz, with every stage at its crossing bias, read 160 nV per root Hz at tt, which put the gate terms at a noise factor of 929. At rest the buffer chain is a linear amplifier of very high gain, so its own flicker noise reaches the coupling capacitors at the millivolt level and leaks through Cc into Rb. With the LO running the chain is saturated, and its low-frequency noise reaches the switches only as timing. The gate run now holds the buffer outputs on quiet sources, so that it reads Rb and VLO alone (5.7 nV per root Hz at tt), and the buffer's term is taken through a source in series with its first stage, referred there by `.noise` and carried to the IF by a transient with the LO running.
