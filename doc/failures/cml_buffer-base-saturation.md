# cml_buffer: tank swing saturates the pair

## Seen

The first WCK buffer coupled the tank to the bases through 35 fF alone. In a tt transient of the schematic
at 8.16 GHz the bases swung 0.23 V a side for 0.35 V on the tank. Scaled to the safe code (0.65 V a side),
that puts the base of the conducting device about 0.6 V above its collector.

## Cause

The pair's own base capacitance is only about 17 fF, so the coupling capacitor divided the input by 1.5.
The tank swings up to four times the 0.1 V a side that the pair needs to switch.

## Fix

A cap_cmim shunt from each base to vss divides the tank swing to about 0.36 of its value, and the coupling
capacitor was reduced to 28 fF so that the input stays under 25 fF a side at ss_hot. The `buffer` bench
prints the least collector-emitter voltage of the pair over its cases, safe code included, as
`wck_vce_min_mv` (503 mV at tt, schematic).
