# cml_buffer: tail mirror in triode at ss_hot

## Seen

In an operating-point run of the first schematic at ss_hot the tail drain sat at 0.16 V, and the 200:1 NMOS
mirror gave 3.0 mA instead of 4 mA.

## Cause

The base bias was a fixed drop below vcc (a mirrored 40 uA through rppd). At ss_hot the supply is 1.425 V
and the resistor is 10% high, so the bases sat at 1.0 V, and the slow HBT still needed about 0.84 V from base
to emitter at 2 mA.

## Fix

The bases are biased at one Vbe of a diode-connected npn13G2 plus 0.6 of the remaining supply, and the tail
uses 2 um unit fingers at l = 0.5 um. The same run puts the tail drain at 0.25 V at ss_hot and 0.32 V at tt,
and the `buffer` bench draws 3.79 to 4.28 mA in the WCK instance over the three corners (schematic).
