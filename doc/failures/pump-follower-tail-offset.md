# pump: preset error at 0.4 V from a stronger follower tail

## Seen

After the pmos bias was taken from a 12-finger copy of vbn, cp sat 4.9 mV above vpre = 0.4 V during preset
at `tt` and 8.8 mV at `ss_hot`, against 2.6 and 6.0 mV before. This is from DC sweeps of the schematic.

## Cause

The copy's drain sits at pbias, about 0.45 V above the reference's, so it gave about a quarter more than
20 uA. At 0.4 V only the follower's pmos pair works, and its offset grows with its tail current.

## Fix

The copy is 8 fingers. The DC sweeps give 2.5 and 5.1 mV at 0.4 V, and the `pump_static` bench
(schematic) prints `preset_error_mv` = 2.34 at `tt` and 4.39 at `ss_hot`.
