LO buffer bench probing devices by name
=======================================

Once the buffer's first stage became three unit instances (XMN1P[2:0] in xschem's bus form), the block bench's `@m.xdut.xmn1p...[cgg]` probes named no device, and ngspice printed errors in place of the bias time constant and the first stage's gate area. ngspice's device probes cannot name an instance with brackets. The bench now prints the feedback resistance alone, the gate area is given beside the devices in the schematic, and the bias settling is covered by the start-up row.
