Drawn core
==========

pitmix_core is drawn by five Magic Tcl scripts under layout/, one a block and one that places and wires them. Each block script reads its device sizes (W, L, fingers, resistor lengths, capacitor sides) from the netlist that xschem writes under build/xschem/, calls the kit's device generators, and paints its own wires. A schematic change therefore reaches the layout and its extraction through `make layout`, and so does a fault patch on a schematic. The GDS, the .mag files and the extraction stay under build/.

.. image:: layout.png

The core is 206.6 by 207.9 um. The transconductor sits at the bottom left with the bias block to its right, the switch pair above M1 and the load with its trim array on top. VDD and VSS run to met5 rails at the right and left edges.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching and placement
   * - pitmix_gm
     - 66.7 x 41.9
     - M1 is one 22-finger device at the block's right edge, with Cadd under it and C1 beside its gate. Drains take their vias on the upper half of each finger and sources on the lower half, so that no TAIL and RF_LS met2 run side by side.
   * - pitmix_pair
     - 48.8 x 60.3
     - M2 and M3 are cut into units of a few fingers in rows, ABBA and BAAB in turn, so that every row and column holds both switches equally. Two-finger dummies tied to VSS end every row. Cc and Rb are mirror images about the centre line, and the gate and IF tracks swap height from row to row.
   * - pitmix_load
     - 99.5 x 93.8
     - The two n-diffusion load resistors sit side by side in a p-tap ring on VSS, between two dummies of the same size whose ends are tied to the ring. The trim units of the P side and the N side are mirror images about the centre line with dummies at the row ends. The four trim switches (10 um fingers) share one isolated p-well over deep n-well, tied to the common-mode node VCM, with the n-well ring on VDD.
   * - pitmix_bias
     - 119.9 x 46.7
     - M1's replica fingers (M1's own 5 um finger) stand at the block's left edge beside M1, and the switch replicas (the switch's 7.2 um finger at L 0.2) beside them, nearest the pair. The LVT devices (MST, MPD and MPM) carry the kit generator's own LVT implant. Gates, drains and sources reach met3 tracks above and below the device row.

Wiring
------

TAIL is one straight met2 run of a few um from M1's drains to the pair's common source, because the pair's TAIL stub lies on the same vertical line as M1's. IF_P and IF_N are mirror images across the channel under the load, so both routes have the same length. VG and VLO run in the channels beside M1 and the pair. RF_IN enters at the left edge below the LO inputs, and no LO or IF route crosses it.

Checks
------

`signoff run signoff/pitmix_core.toml` runs the kit's KLayout DRC deck and Magic's full rules, netgen LVS against spice/pitmix_core.spice with the four leaf netlists, the capacitance extraction, the core's own row s11_core at tt, ss and ff, and the planted layout fault (IF_P and IF_N labels swapped in the core script), which LVS must catch. The extraction gives one device a finger (204 transistors, 10 of them LVT), 8 MIM capacitors, 36 resistors (the load's two and its two dummies in n-diffusion, the rest res_high_po) and 207 wiring capacitors (1742 fF). The LO buffer stays schematic, with its estimated LO routes in spice/wires.spice.
