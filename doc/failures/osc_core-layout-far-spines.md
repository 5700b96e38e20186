# osc_core layout: sensitive nets on the far spines

## Seen

The first extraction gave 74 fF between `base_p` and `base_n`, 50 fF from `bank_p3` to `base_n` and
about 55 fF between neighbouring bank and varactor nets (extracted layout).

## Cause

The base resistors, the bank plate resistors and the varactor feed resistors sat in the support rows at
the bottom, so the bases and the bank and varactor nets ran over the whole height on adjacent Metal4
wires at the left edge. A net that had terminals on both sides of one channel also got two tracks and a
spine.

## Fix

xr1 and xr2 sit between the coupling capacitors, the bank and varactor resistors are folded in two
segments beside their capacitors, and a net on both sides of a channel has one track between the two
groups. The bases now carry 17 fF each with 2 fF between them, and no bank or varactor net has a spine
(extracted layout).
