* pitmix: the macro, core and LO buffer
.subckt pitmix RF_IN RF_LS LO_P LO_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
xcore RF_IN RF_LS LOB_P LOB_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS pitmix_core
xlobuf LO_P LO_N LOB_P LOB_N VDD VSS pitmix_lobuf
xwires LOB_P LOB_N VSS pitmix_wires
.ends pitmix
