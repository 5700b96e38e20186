# osc_core layout: vias of one net too close

## Seen

After the shared tracks, DRC reported one V2.b error (Via2 space) in the DAC and M4.d (Metal4 area) on
ten short Metal4 wires.

## Cause

A gate wire of a diode-connected DAC unit and the drain wire of the unit above met the same track 0.2 um
apart, each with its own Via2. Ports with a single track had a Metal4 wire only 0.3 um long.

## Fix

A wire within 0.5 um of another one of its net on the same track joins it on Metal2 and shares its via,
and every Metal4 wire reaches 0.2 um past its last via.
