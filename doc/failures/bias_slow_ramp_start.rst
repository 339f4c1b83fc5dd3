Bias mirror starts late on a slow supply ramp
=============================================

On a 1 us supply ramp (extracted core, a run outside the benches that was not repeated for this note) the mirror stayed in a low-current state until VDD reached 1.58 to 1.60 V at tt, with the IREF pin and M1's gate riding up to 1.41 V, and at ss, -20 C and 1.62 V it started only after the supply had settled. The startup bench, a 50 ns ramp with the LO running, could not see it. The ramp bench (20 us ramp, LO off, benches/ramp.py) reads the supply from which the reference current into IREF stays at 90 percent or more of its operating-point value and VG stays within 50 mV of it. Before the change it read 1.367 V at tt, 1.493 V at ss and 1.269 V at ff, and 1.443 to 1.497 V on ten mismatch samples at ss, against at most 1.40 V (extracted core, `signoff sim signoff/pitmix.toml ramp`).

Cause
-----

The node voltages during the ramp were read on the bias cell alone (schematic, ss with high resistors, -20 C, with the fixture's IREF source), which starts at 1.446 V by the same rule. Below the start the IREF pin follows VDD within a few mV, so the source's compliance passes only 1 to 6 uA. MST lifts VLO to the pin less its threshold with body effect, about 0.78 V (VLO 0.61 V at a supply of 1.40 V), and the cascode MSR passes only a few uA at that gate voltage. The regenerative path that should take over is MSC and M1C into MPD, mirrored by MPM into VLO. The standard pfet, however, has a threshold near 1.15 V at ss and -20 C (a 5 um finger at L 0.5 carries 2.7 uA at 1.12 V and 27 uA at 1.32 V of source-gate voltage), so MPD takes 1.41 V at 100 uA and the PMOS mirror gives VLO no current until the supply passes about 1.45 V. At the operating point at 1.62 V the same threshold leaves PD at 0.21 V, so MSC sits in triode and M1C copies IREF with 0.17 V of drain voltage against M1R's 0.21 V.

Both the start-up device and the PMOS mirror limit the start. With MST alone made stronger (LVT, 2 um) the cell starts at 1.355 V at ss, and PD stays between 0.05 and 0.2 V at the start, so the mirror's threshold is the larger term.

Attempts
--------

Start supplies of the bias cell alone are schematic runs of the cell with the fixture's IREF source. VLO is the operating point at 1.62 V (ss), 1.8 V (tt) and 1.98 V (ff), against 1.0155, 0.9621 and 0.8972 V before the change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Start, tt / ss / ff (V)
     - VLO change
     - Result
   * - 1. MPD and MPM as pfet_01v8_lvt, L 0.5, W 10 um
     - 1.100 / 1.278 / 1.046, bias cell
     - +5, +16, +33 mV
     - rejected, VLO moved. MSC now stays saturated and M1C copies IREF in full, and MPM's drain voltage exceeds MPD's by 0.3 V at 1.98 V.
   * - 1a. the same at L 1, W 20 um
     - 1.141 / 1.309 / 1.038, bias cell
     - +22, +15, +17 mV
     - rejected, VLO moved
   * - 2. MPD LVT at L 1, W 20 um, and MPM 6 percent narrower (18.8 um)
     - 1.145 / 1.314 / 1.046, bias cell
     - +1.8, -2.1, +2.3 mV
     - operating point kept (VG within 0.4 mV), but MST now limits at ss
   * - 3. attempt 2 with MST as nfet_01v8_lvt, L 0.5, W 2 um
     - 1.053 / 1.213 / 1.046, bias cell. Extracted 1.120 / 1.256 / 1.043, ten samples at ss 1.250 to 1.333
     - as attempt 2
     - met, with 67 mV left on the worst sample
   * - 4. attempt 2 with MST LVT at L 1, W 16 um in two fingers
     - extracted 1.054 / 1.200 / 1.043, ten samples at ss 1.142 to 1.239
     - as attempt 2
     - kept

The spread over the samples comes mostly from the loop around VLO. On the bias cell at ss, 10 percent more width moves the start by -29 mV for MSC, +32 mV for MSD, -17 mV for MPM and +12 mV for MPD, and by 2 mV or less for M1R, M1C, MSR and MST. A wider MST lowers the start without touching that spread. On the macro schematic at ss MST read 1.227 V (L 0.5, W 4 um), 1.206 V (L 1, W 8 um) and 1.193 V (L 1, W 16 um), with the worst of ten samples at 1.266, 1.254 and 1.227 V. Wider PMOS mirrors (30 and 40 um at L 1) gained only 8 to 13 mV at ss and moved VLO by up to 8 mV, so they were not taken.

MST is off at the operating point, where the IREF pin sits 0.07 to 0.12 V below VLO, and VLO is unchanged by it within 0.1 mV at every corner. RX and the replica sizes were not changed.
