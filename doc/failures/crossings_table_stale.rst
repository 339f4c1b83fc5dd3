Crossings table older than the cells
====================================

doc/crossings.txt, which `make crossings` writes outside CI, was committed before the switches went to L 0.2 with their replicas, and before the load went to 700 ohm, and was not made again. It still read 2.30 mA in M1 and 0.62 V of switch margin at tt, against 2.38 mA and 0.65 V on the cells as they were, and doc/cells.rst quoted the old figures. Nothing in CI compares the table with the cells. The table has been made again on the current schematics (with the 10 um trim switch fingers), and the figures in doc/cells.rst now quote it. Read against the rows, M1 and both switches stay saturated and S11 stays under -8 dB at every crossing, and the trim switches keep 0.70 V or more of gate drive; the load's drop (0.70 to 0.98 V) leaves the 0.80 to 0.95 V window, which the load_drop row states at tt only.
