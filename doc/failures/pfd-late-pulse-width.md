# pfd: the late side's pulse cut short by the reset

## Seen

With the up and down paths alike and dummy switch loads on every output, the `cycles` bench still gave a
correction of 1.477 at `tt`, 1.36 at `ff_cold` and 1.725 at `ss_hot` (schematic), against at most 1.5. At
`ss_hot` the pump's charge in the first cycle was that of the 78.8 ps phase error plus 27 ps of pump
current.

## Cause

The late side's pulse lasts only from its own edge until the reset clears it, about 160 ps at `tt`. The 2u/4u
buffer after each flip-flop drove an inverter and a pass gate, and these drove the 4u/10u output drivers
directly. Within that short pulse the inner nodes came 0.15 to 0.35 V short of the rail, so the late side's
output pulse was narrower than a full-swing pulse of the same length. The early side's pulse is longer and
reaches the rails. At zero error both sides lose the same width and the charges cancel, but at any other
error only the late side loses it, so the net charge grew faster than the phase error.

## Fix

Each of the four branches has five stages that are each loaded by little more than twice their own gate: a
2u/4u inverter, a 2u/4u pass gate or inverter, a 3u/6u predriver and a 4u/15u output driver, with the pass
gate moved behind the first inverter so that it drives one predriver only. Every node now reaches its rail
within the late side's pulse. The output drivers' p/n ratio went from 2.5 to 3.75 to keep the zero of net
charge near its old place.

With this change alone the correction at `ss_hot` fell to 1.322 (`cycles`, schematic). The remainder grew
from cycle to cycle and came from the pump's replica amplifier (see "pump: the replica amplifier moves the
up source after every pulse"). With both changes the correction is 0.988 at `tt`, 1.072 at `ss_hot` and
0.936 at `ff_cold`. The reset pulse at the outputs came out longer, and the PFD draws more current. The
`pfd` bench at `tt` (schematic) gives:

| Figure | Before | After |
|---|---|---|
| Reset pulse (`reset_ps`) | 120.6 ps | 160.8 ps |
| Width skew (`width_skew_ps`) | 3.6 ps | -7.4 ps |
| Supply (`supply_ua`) | 196 uA | 262.8 uA |

At `ss_hot` the reset pulse is 220.1 ps, and the `pump` bench's worst static phase offset over its eight
mismatch samples is 22.38 ps against 25 ps.
