LO buffer devices with narrow fingers fail the model check
==========================================================

A first chain sized with 1 um fingers (6 um nfets in 6 fingers) stopped ngspice in the BSIM4 parameter check, with a negative mobility in nshort_model.16. The block benches run without the kit's ``ngbehavior=hsa`` setting, so ngspice picks the model bin from the total width (5 to 7 um here) and then evaluates that bin at the 1 um finger width, far outside its fit. The buffer now repeats instances of single-finger 3.5 um nfets and 8 um pfets in two 4 um fingers instead of widening devices with nf. The pfet still spans two bins (8 um total, 4 um fingers), and the typical run gives amplitude, slope and power within 1 percent with and without ``hsa``.
