* estimated LO routes from the buffer to the core edge, until the buffer is drawn
.subckt pitmix_wires LOB_P LOB_N VSS
cw_lob_p LOB_P VSS 20f
cw_lob_n LOB_N VSS 20f
.ends pitmix_wires
