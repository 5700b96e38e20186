# bias: start-up kick left on at ff_cold

## Seen

In an early schematic the start-up sense node sat at 0.62 V at `ff_cold`, so the kick inverter
half-conducted (0.27 V on its output) and pulled extra current out of the mirror gate. Every output read
23.2 uA where the mirror alone gave 22.4 uA. These figures come from an operating point of the schematic
at `ff_cold`, run by hand before the `bias` bench existed.

## Cause

The sense current was a copy of one bandgap diode, halved, against a single long NMOS pull-down. At
-40 C the PTAT diode current is at its lowest while the fast NMOS pull-down is at its strongest, so the
two currents were about equal.

## Fix

The sense transistor has two emitters (twice the diode current), the sense mirror takes a quarter of it,
and the pull-down is three long devices in series. In operating points of the final schematic, run by hand
at the three corners, the sense node rests within 0.11 V of vcc and the kick output stays near a
microvolt.
