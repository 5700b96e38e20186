# pump: code steps off because of unequal finger widths

## Seen

With 4.95 um fingers in the down source and 0.5 um units in the code bank, code 7 gave 467 uA and
code 0 268 uA, a ratio of 1.74 against the 1.875 that the widths set. This is from DC sweeps of the
schematic at `tt`.

## Cause

Narrow and wide fingers have different thresholds, so the mirror ratio changed with the gate voltage
of the bank, which moves with the code.

## Fix

The down source and its replica are built from the same 0.5 um units as the bank, and the bank keeps
seven units always on. The `pump_static` bench (schematic) prints 264 to 503 uA over the codes at
`tt`.
