# osc_core layout: substrate taps for latch-up

## Seen

DRC reported 370 LU.b errors: N+ active in the p-well more than 20 um from a substrate tie, in the tail
DAC and along the support rows.

## Cause

The first floorplan tied the substrate only at the start of each support row and through the pair's
guard ring.

## Fix

Each DAC row has taps at both ends and between columns 4 and 5 and 13 and 14, each support row has a tap
every 15 um, and the bank switches have a tap on each side.
