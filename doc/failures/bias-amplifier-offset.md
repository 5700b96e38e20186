# bias: amplifier offset from its load density

## Seen

When the amplifier tail was raised to 20 uA, vbg fell from 0.601 V to 0.586 V and every output current
by 2.3 %. This is from a transient of the schematic at `tt`, run by hand before the `bias` bench existed.

## Cause

The PMOS loads of the amplifier had been scaled with the tail to twice the width of the unit source per
microampere. Their gate voltage then differed from the one the mirror gate needs, and the finite gain
turned that difference into an input offset, which adds straight to the 56 mV delta vbe.

## Fix

Each load carries 10 uA at the unit density (8 um by 4 um, like a unit source), so the amplifier rests at
the mirror gate voltage with no systematic offset. In an operating point of the final schematic at `tt`, run by hand, the two inputs agree within 0.15 mV.
