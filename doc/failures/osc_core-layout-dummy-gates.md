# osc_core layout: dummy gates on the vss track

## Seen

With dummy units around the tail DAC, DRC reported 158 M2.b errors (Metal2 space or notch) at the
dummy columns.

## Cause

Each dummy's gate wire rose to the `vss` track 0.37 um from the source and drain wires that the row
above brought down to the same track, so the joined wires left notches of 0.13 um.

## Fix

A dummy's gate is tied to its first source strip on Metal1 inside the unit and has no wire of its own.
