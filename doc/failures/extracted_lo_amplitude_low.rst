LO amplitude at the switch gates lower on the drawn core
========================================================

The first run of the oppoint bench on the extracted core read 0.32 V of differential LO amplitude at the switch gates and a crossing slope of 11.2 V/ns, against 0.46 V and 17 V/ns on the schematic. The drawn gate nets carry about 30 fF each to VSS and 33 fF to the IF nodes, which the 0.13 pF coupling capacitors divide against. Cc went to 0.22 pF (10.5 um square), which gives 0.49 V and 13.6 V/ns on the extracted core at typical.
