# pump: slow recovery of the up source after preset

## Seen

With preset pulling the gates of the up and down sources to the rails through switches, and a 2 pF hold
capacitor on vbn, the up current took 27 ns after preset fell to come within 5 % of its settled value and
was still 10 % high at 20 ns. The down current took 12 ns. This is from a transient of the schematic at
`tt` with up or down held on into cp at 0.6 V, run by hand with the first linear code.

## Cause

On release the up sources' gate, held at vdd, shares charge with vbp. The replica amplifier has only its
own output current to pull vbp back through the 1 pF Miller capacitor, so the up current collapses and then
overshoots. The hold capacitor takes the charge sharing on vbn, but then vbn recovers with the diode's
time constant across the larger capacitance.

## Fix

The sources are no longer switched off. While preset is high, xmpre ties cp to idle, so whichever way the
steering points, the current that the sources put into that one node is the difference of up and down,
which the follower absorbs. No bias node moves at release. The `pump_static` bench (schematic) prints
`release_ns` = 0 at `tt`.
