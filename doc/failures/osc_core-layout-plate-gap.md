# osc_core layout: capacitor plates 5 nm short of their stack

## Seen

Twelve bottom plates of the tank capacitors came out as nets of their own, and the bank and varactor
nets of the schematic were left unmatched.

## Cause

The cap_cmim generator rounds half of an odd side to the 5 nm grid, so for 10.174 um the plate ended
at 5.085 um while the Metal5 tab was drawn from 5.087 um.

## Fix

The Metal5 tab to the via stack starts 0.3 um inside the plate.
