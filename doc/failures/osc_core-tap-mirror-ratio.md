# osc_core: varactor tap offsets moved with the MOS corner

## Seen

The first current-fed tap string took its 10 uA from a plain mirror leg on the 20 uA input diode, with a
cascode biased from `vbase`. In an operating-point run of the core with the bench's loads (schematic), the
string carried 0.554, 0.516 and 0.595 of `ibias` at tt, ss_hot and ff_cold, so the tap offsets spread by
about 7 % against a design that needs them fixed. Before the cascode was added the source and the sink
of the string differed by about 3 uA, and `vvar` rose by 68 mV at tt.

## Cause

The legs sat at 0.40 to 1.0 V of drain voltage while the input diode sat at 0.36 V. At l = 0.36 um the
drain-induced barrier lowering moves the current by 10 to 20 % over that range, and by a different amount
at each corner.

## Fix

A diode-connected cascode device stands on top of the input diode and biases the cascodes of every leg, so
each short mirror works at the diode's own drain voltage. The string now carries 0.506, 0.499 and 0.515 of
`ibias` at the three corners, and the sink, drawn 4 % wider, matches the source to within a few percent.
The tail DAC's own cascode moved to the same bias, so its reference no longer depends on `vbase`.
