# osc_core layout: varactor body off its isolated p-well tap

## Seen

In a test cell, a varactor in an n-buried-layer well extracted with its body on a net of its own
(`well@(-3.2,-3.2)`), not on `vctrl`. With the generator's guard ring as the tap instead, the body
joined the gate, because the gate's Metal1 crossed the ring.

## Cause

The p+ tap drawn by hand beside the device did not join the p-well that Magic builds under the
device's diffusion when it reads the GDS. The second case was a plain short.

## Fix

Each varactor is drawn with the generator's p+ ring, moved 0.9 um away from the device, as its well tap,
and its gate leaves downwards through the ring on Metal2.
