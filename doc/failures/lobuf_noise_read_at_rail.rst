LO buffer noise read with the chain resting at a rail
=====================================================

The first .noise run of the buffer printed the output density of a saturated stage: the first inverter sat at its 0.85 V trip point, but LOB_P rested at 0.1 mV. The stages had different finger widths and counts, so their trip points differed by some 30 mV, and the DC-coupled gain of the later stages drove the output to a rail. Every stage is now a whole number of one unit inverter, so the operating point puts all of them at the same trip point (0.857 V at typical). The bench prints the first input and LOB_P at the operating point as ``trip_point_v`` and ``chain_rest_v``, which must agree. The equal units cost about 3 percent more power than tapered stages of the same crossing slope.
