Bias mirror held at zero current after a supply ramp
====================================================

The startup bench found M1's gate still above 30 V and the switch gates at 0.19 V a microsecond after the supply ramp. Two faults met. The IREF source of the testbench was an ideal current source, so with the supply still at zero it charged the IREF pin and the VG capacitors to tens of volts through the 1 Mohm. Behind that, the mirror has a second operating point with no current: the cascode MSC and the replica MSR take their gates from VLO, and VLO is made by a branch that MSC itself feeds, so VLO at zero keeps every branch off. The operating point analysis always found the intended state, so only the ramp shows it.

The testbench IREF source now has the compliance of a generator supplied from VDD and gives no current within 0.2 V of the supply. The bias cell has a start-up transistor MST from VDD to VLO whose gate is the IREF pin. It conducts only while the pin sits above VLO, which happens only when the mirror carries no current, and it is off by 0.14 V at the operating point. The startup figure went from no settling to 140 ns at typical.
