# osc_core layout: emitter drops on the wrong layer

## Seen

After the emitter drops were widened for the tail current, LVS reported `tank_p` and `tank_n` shorted,
with every npn13G2's collector and base on one net. DRC stayed clean.

## Cause

The wiring took every terminal that was not a plain Metal4 one as a Metal2 terminal, so the new wide
Metal4 drops were drawn as Metal2 wires through both rows of cells, where they crossed the base buses and
the collector pads.

## Fix

Each terminal layer has its own branch, and an unknown one stops the script. The drops are Metal4,
1.0 um wide, with a 0.8 um Via3 at each emitter and at the tail track, and 1.2 by 1.0 um of Via2 on each
emitter.
