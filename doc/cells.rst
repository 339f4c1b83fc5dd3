Leaf cells
==========

Each cell's sizes carry a short reason beside the device in its schematic. The hand calculations and the block simulations behind them are kept here.

pitmix_gm
---------

M1 is 22 fingers of 5 um at L 0.15 um. At 2.4 mA, the current it carries with the LO running, it has a gm near 24 mS and a Cgs near 85 fF, from a DC sweep of nfet_01v8 at tt with Vds 0.3 V. The current is set by the power row and the noise match. Cadd was chosen with F_M1 of eq. 2.20 of the thesis on geometric programming (Application of geometric programming to the design of a low-noise amplifier and a radio-frequency signal mixer integrated in CMOS technology, section 2.3.2), with gamma 2, delta 4, alpha 0.8 and rg 3 ohm. The inductor losses come from a Q of 10 on the resonating inductance, and the gain column is (2/pi) gm RL / (omega Ct Rs) against the incident voltage with RL 758 ohm, before the losses of the pair.

.. list-table::
   :header-rows: 1

   * - Cadd (fF)
     - Ct (fF)
     - Lg + Ls (nH)
     - inductor loss (ohm)
     - F_M1
     - ideal gain (dB)
   * - 0
     - 85
     - 49.6
     - 76.4
     - 1.58
     - 45.0
   * - 100
     - 185
     - 22.8
     - 35.1
     - 1.23
     - 38.2
   * - 200
     - 285
     - 14.8
     - 22.8
     - 1.26
     - 34.5
   * - 300
     - 385
     - 11.0
     - 16.9
     - 1.36
     - 31.8
   * - 400
     - 485
     - 8.7
     - 13.4
     - 1.50
     - 29.8
   * - 500
     - 585
     - 7.2
     - 11.1
     - 1.67
     - 28.2

F_M1 has a broad minimum near 0.1 to 0.2 pF, but there Lg grows past 15 nH and the gain, which then sits near 35 dB, would have to be trimmed down by more than the trim range. Cadd of 0.40 pF (MIM 14 by 14 um) gives F_M1 of 1.5, an inductance of 8.7 nH that a board inductor reaches, and about 30 dB before the pair's losses. The bench inductors are Lg 8.5 nH and Ls 0.9 nH, which put Re(Zin) at 50 ohm with the Q of 10. The s11 bench reads -22.4 dB at tt and -13.2 dB at ff. C1 (2.9 pF) is a DC block whose 22 ohm of reactance at 2.45 GHz is taken up by Lg. R_A (10 kohm) feeds VG to the gate.

pitmix_pair
-----------

Each switch is 48 fingers of 7.2 um at L 0.2 um, 69 um2 of gate. L 0.2 rather than 0.15 lowers the output conductance that both switches put across the IF during the LO overlap, which set most of the supply movement of the gain (doc/failures/gain_spread_pair_overlap.rst). The `.noise` run `make block-switch_noise_tb BLOCKCELLS=pitmix_pair` (tt, 27 C, one switch at 1.15 mA with its source grounded for AC) gives a gate-referred density of 4.75 nV per root Hz at 1 MHz and 2.17 nV at 10 MHz. Cc (MIM 10.5 by 10.5 um, 0.22 pF) against the gate and its drawn wiring sets the LO amplitude at the gates, 0.48 V differential at 13.5 V/ns on the extracted core at tt (oppoint bench). Rb (1 kohm) returns each gate to VLO and adds about 4 nV per root Hz of its own.

pitmix_load
-----------

RL is an n-diffusion resistor (res_generic_nd) 5 um wide and 29.2 um long, 700 ohm at tt, with its body on VSS. It drops 0.84 V with the LO running on the extracted core (oppoint bench at tt, 0.841 V), near the low end of the 0.80 to 0.95 V window so that the switches keep their drain voltage at ss, 85 C and 1.62 V. The trim shunt is built from one res_high_po unit resistor of 7.45 kohm, so that the shunt conductance is linear in the code with x = 2 G_LSB RL of 0.046. The load bench `make block-load_tb BLOCKCELLS=pitmix_load` reads, at 20 MHz and tt, +2.31 dB at code 0000 and -2.08 dB at 1111 against 0111, and a largest step of 0.37 dB. The trim switches are 20, 40, 80 and 160 um in fingers of 10 um. In the whole cell the pair's output conductance during the LO crossings compresses that range to 3.93 dB between codes 0000 and 1111 (conversion bench, tt, extracted).

The load's material sets most of the gain's movement over temperature. At a fixed current, M1's gm at 2.2 mA falls by 15 percent at tt and 22 percent at ff from -20 to 85 C, and the degenerated input passes only part of that fall to the gain. A load that rises with temperature makes up part of the rest. n-diffusion has the largest first-order temperature coefficient of the kit's resistors (+1.42e-3 per K, against +0.5e-3 for res_high_po) and the smallest corner spread (120 ohm per square within 10 percent, against 13.8 percent for res_high_po and 15.7 percent for p-diffusion), so the slow corner keeps its headroom at 85 C and 1.62 V. Release 0.3 used res_high_po 5.73 um wide and 11.0 um long, with a gain spread of 2.06 dB over the corner ends.

Note that the kit's model of res_generic_nd is a linear resistor with a junction diode from the body to each end. It has no voltage coefficient, so the figures below leave out any change of resistance with the IF voltage or with the reverse bias to the substrate.

The conversion bench on the extracted core reads, at each corner's own trim point (1.8 V, 27 C) and at its supply and temperature ends, the following gains in dB, trimmed and at the default code 0111 (`signoff sim signoff/pitmix.toml conversion --corner X`, extracted, schematic LO buffer):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trim point
     - -20 C, 1.62 V
     - -20 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 1001
     - 22.89
     - 22.82 (23.31)
     - 23.29 (23.79)
     - 22.19 (22.70)
     - 22.90 (23.42)
   * - ss
     - 1001
     - 22.94
     - 22.75 (23.21)
     - 23.35 (23.82)
     - 21.96 (22.43)
     - 22.98 (23.47)
   * - ff
     - 0111
     - 22.90
     - 22.88 (22.88)
     - 23.43 (23.43)
     - 21.87 (21.87)
     - 22.57 (22.57)

The trimmed gain spans 21.87 to 23.43 dB, a spread of 1.57 dB against 2.06 dB with res_high_po. About each corner's own trim point, the largest rise is +0.54 dB (ff, -20 C, 1.98 V) and the largest fall -1.03 dB (ff, 85 C, 1.62 V). Before trim the gain spans 21.87 to 23.82 dB.

The other rows on the extracted core with this load read as follows. The oppoint bench at tt gives 0.742 V of trim gate drive and 0.192 V of tail margin, with 2.99 times V_LO,min of LO amplitude at 13.5 V/ns. Run at the supply and temperature ends of tt, ss and ff (the same bench with `--at`), the drop is lowest at ff, -20 C and 1.62 V (0.763 V), and so is the gate drive of an on trim switch, 0.631 V at 1.62 V and 0.643 V at 1.98 V, against 0.622 V and 0.633 V with res_high_po on the same bench. The trim_gate_drive row holds 0.65 V at tt only. Power at tt is 12.66 mW. S11 reads -15.25, -11.54 and -18.12 dB at tt, ss and ff. With IREF at 110 uA at ss, 85 C and 1.62 V, M1 keeps 0.175 V of margin and the switches 0.163 V. Every one of the 30 mismatch samples at ss and 1.62 V is saturated at both -20 and 85 C, and the least margin on M1 is 0.130 V and 0.109 V. At the crossings of doc/crossings.txt (load bench, schematic, 1.2 mA a side) the drop runs from 0.70 V (ss, low resistors, -20 C) to 1.01 V (ff, high resistors, 85 C), and the bandwidth at code 0000 stays at 66 MHz or more.

pitmix_bias
-----------

A replica stack of one M1 finger under four switch fingers (the switch's own 7.2 um finger at L 0.2) carries IREF, so M1 runs at 22 times IREF with the Vds that the pair gives it. A second copy feeds a PMOS mirror, which drives a diode-connected switch replica over RX (2.2 kohm) to make VLO, so that TAIL sits near Vdsat of M1 plus 0.18 V at the LO crossing on the extracted core.

The PMOS mirror MPD and MPM is built from LVT devices at L 1 um. The standard pfet's threshold is near 1.15 V at ss and -20 C, which kept the mirror from feeding VLO below about 1.45 V of supply and left the cascode MSC in triode at the operating point. With MSC saturated, M1C copies IREF in full, so MPM is 6 percent narrower than MPD (18.8 against 20 um) to keep VLO at its earlier value, within 2.3 mV at 1.62, 1.8 and 1.98 V at tt, ss and ff (operating point of the schematic cell) and within 5 mV at the crossings of doc/crossings.txt.

The start-up transistor MST (LVT, L 1, 16 um) runs from VDD to VLO with its gate on IREF. It conducts only while the IREF pin sits above VLO, which happens only when the mirror carries no current. Until then the pin follows VDD, and MST lifts VLO until the cascodes pass the reference current and the PMOS loop takes over. At the operating point the pin sits 0.07 to 0.12 V below VLO, and MST moves VLO by less than 0.1 mV. The cause and the sizes that were tried are in doc/failures/bias_slow_ramp_start.rst.

The ramp bench (benches/ramp.py) ramps VDD from 0 to the corner's supply in 20 us with the LO off and reads the supply from which the current into IREF stays at 90 percent or more of its operating-point value and VG within 50 mV of it. The row ramp_start holds it to at most 1.40 V at every corner and ramp_start_samples on ten mismatch samples at ss, -20 C and 1.62 V (extracted core, `signoff sim signoff/pitmix.toml ramp`).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start supply (V)
     - Ten mismatch samples (V)
     - IREF pin, peak during the ramp (V)
     - IREF pin in operation (V)
   * - tt, 1.8 V, 27 C
     - 1.054
     - 1.047 to 1.082
     - 1.007
     - 0.854
   * - ss, 1.62 V, -20 C
     - 1.200
     - 1.142 to 1.239
     - 1.153 (1.193 on the samples)
     - 0.898
   * - ff, 1.98 V, 85 C
     - 1.043
     - 1.039 to 1.053
     - 0.867
     - 0.830

Before the change the same bench read 1.367, 1.493 and 1.269 V, and 1.443 to 1.497 V on the samples at ss. Only the samples at ss are a row. Those at tt and ff come from the same run with `--corner tt,ss,ff`.

Block benches
-------------

`make crossings` runs the shortest bench of each core block (gm_tb, pair_tb, bias_tb and load_tb under benches/blocks/) at typical and at the crossings of the ranges: ss with high resistors at -20 C, ff with low resistors at 85 C, ss with low resistors at -20 C and ff with high resistors at 85 C, all at 1.62 V. The table it writes, doc/crossings.txt, holds every figure. On the schematic, M1 carries 2.38 to 2.78 mA with 0.167 V or more of margin over Vdsat, the input match stays at -10.8 dB or better without a pad (ss with low capacitors, the worst), both switches keep 0.43 V or more of margin at their DC crossing bias, and the bias reaches its final voltages within 500 ns of the supply ramp at every one of them. The LO buffer's crossings of release 0.1 were not rerun, because the buffer did not change.

pitmix_lobuf
------------

Each phase is an AC-coupled chain of four inverters built from one unit (nfet 3.5 um, pfet 8 um, L 0.15 um), 3, 3, 3 and 5 units, with a feedback resistor around the first stage. The first two stages were one unit each until the model showed their flicker noise reaching the IF as switching jitter at ss (doc/failures/lobuf_flicker_jitter_at_ss.rst). Three more pfet units (MPUP, MPUN) pull up each output beside the last stage, so LOB rises faster than it falls and the switch gates cross near their high level. TAIL then dips less at each crossing, which keeps its 2 LO ripple off RF_IN (doc/failures/lo2_leakage_at_rf_in.rst). The block bench `make block-lobuf_tb BLOCKCELLS=pitmix_lobuf` reads, into a stand-in pair with Cc of 0.13 pF, 0.41 V of differential amplitude at 15.6 V/ns and 6.8 mW for both chains at tt, with each output high for 18 ps more than half a period (9 ps without the pull-up units). At ss, 85 C and 1.62 V the previous buffer read 0.39 V at 12.1 V/ns and 5.1 mW, and that end was not run again.
