# osc_core: band bank bit weights

## Seen

With the bank capacitors scaled exactly in area (1, 2, 4 and 8 times the LSB) and the switches in width,
the step from band 7 to band 8 was 106 MHz against 80 to 90 MHz for its neighbours, and bands 7 and 8
shared only 23 % of a band at tt (schematic, `vco` bench).

## Cause

The off-state capacitance of a switch, its junctions and overlap, takes a larger share of the LSB cell
than of the MSB cell, so the upper bits switched more than their binary weight of capacitance.

## Fix

Bits 1, 2 and 3 carry 0.952, 0.93 and 0.92 of their binary capacitor area. The least overlap is now about
36 to 40 % at every corner (schematic, `vco` bench).
