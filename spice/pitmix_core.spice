* pitmix_core: transconductor, switch pair, load with trim, bias mirror (the drawn core)
.subckt pitmix_core RF_IN RF_LS LOB_P LOB_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
xgm RF_IN RF_LS TAIL VG VSS pitmix_gm
xpair TAIL LOB_P LOB_N VLO IF_P IF_N VSS pitmix_pair
xload IF_P IF_N TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS pitmix_load
xbias IREF VG VLO VDD VSS pitmix_bias
.ends pitmix_core
