# osc_core layout: rppd without EXTBlock

## Seen

LVS found 0 rppd in the layout against 36 in the schematic, with the note that the resistor at
(-19.45, -642.49) has no EXTBlock (111/0).

## Cause

Magic's rppd generator does not write the EXTBlock layer, and without it the extraction sees poly, not
a resistor.

## Fix

`layout/add_extblock.py` runs after Magic in `make draw` and adds EXTBlock over the pSD of every rppd
cell. It fails when the GDS holds no rppd cell or a cell without pSD.
