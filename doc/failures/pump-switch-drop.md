# pump: steering switches too small

## Seen

With 10 um pmos and 5 um nmos steering switches, each dropped about 0.25 V at 360 uA, so the down
source had under 0.1 V across it at `cp` = 0.35 V, and the source nodes jumped by 0.15 to 0.2 V at
every reset pulse. This is from a transient of the schematic at `tt` with ideal 150 ps pulses.

## Cause

The switches see only about 0.4 V of overdrive, because their sources sit near mid-supply.

## Fix

The switches are 20 um (pmos) and 10 um (nmos), which about halves the drop. The gate load this adds to
the PFD is within its current budget.
