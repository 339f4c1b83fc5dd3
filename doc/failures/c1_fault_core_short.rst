Planted C1 fault shorted IF_P to VSS in the drawn core
======================================================

The first whole run with the drawn core could not extract the core under the c1_decade_low fault: with C1 at 12 by 12 um the transconductor block is narrower, the pair and the load, which the core script places from M1's TAIL, moved left, and the load's IF_P trunk landed on the via stack of the VSS rail. The fault then crashed instead of failing s11. The core script now computes the pair's and the load's left edges from the block ports before it places anything and moves the whole floorplan right until every block clears the rail.
