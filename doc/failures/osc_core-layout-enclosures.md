# osc_core layout: via enclosures and spacings

## Seen

The first DRC run of the core reported M2.c1 and V2.c1 (about 2,700 each), M2.d, V1.a, V1.b, pSD.b,
M2.e and TM1.b errors.

## Cause

- The Metal2 wires from the terminals ended 0.025 um past their vias, against 0.05 um for an endcap.
- rppd drawn with its own Via1 and Metal2 pads left pads under the minimum area and vias that touched
  the wires' vias.
- The npn13G2 cells at a 7.0 um pitch left 0.30 um between their pSD rings against 0.31 um.
- The base bus on Metal2 passed 0.235 um from the emitter's Metal2 against 0.24 um.
- The TopMetal1 pad of a capacitor's top-plate stack sat 1.4 um above its plate, a notch under 1.64 um.
- Resistor terminals without their own vias had too little Metal1 around the wires' vias (M1.d, V1.c).

## Fix

The wires end 0.05 um past their vias, rppd is drawn with `vias 0` and a Metal1 pad at each end, the
cells sit at a 7.2 um pitch, the base bus moved 0.02 um down, and the stack sits 2.2 um beyond the
plate.
