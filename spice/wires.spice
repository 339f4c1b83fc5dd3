* estimated wire loads of the schematic levels
* pitmix_core_wires is emptied once the extracted core stands in for pitmix_core

* TAIL is short and symmetric between M1 and the pair's common source
.subckt pitmix_core_wires TAIL VG VLO IF_P IF_N VSS
cw_tail TAIL VSS 15f
cw_vg VG VSS 5f
cw_vlo VLO VSS 10f
cw_if_p IF_P VSS 20f
cw_if_n IF_N VSS 20f
.ends pitmix_core_wires

* LO routes from the buffer to the core edge
.subckt pitmix_wires LOB_P LOB_N VSS
cw_lob_p LOB_P VSS 20f
cw_lob_n LOB_N VSS 20f
.ends pitmix_wires
