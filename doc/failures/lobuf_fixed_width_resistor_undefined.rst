Fixed-width poly resistor undefined at mixed corners
====================================================

With its feedback resistors drawn as ``res_high_po_0p35``, the LO buffer bench stopped at ss, RES nom and CAP low with an unknown subcircuit. The fixed-width subcircuits come from the kit's rescap files, and those exist only for both typical or for both at a low or high end, so the block header includes none when one of RES and CAP is nom and the other is not. The buffer and its bench now use the generic ``res_high_po`` with W 0.35 um (feedback) and W 1.41 um (switch gate bias), whose model is in the resistor file that every header includes. The bench runs at ss, RES nom, CAP low, 85 C and 1.62 V.
