# loop: phase error still moving at the end of the lock run

## Seen

The `lock` bench at `tt` (schematic, CI) failed its settling check. The mean phase error of the last ten
cycles differed from that of the ten before by -0.524 ps, against 0.5 ps. The error fell from 18.7 ps at
the first edge to 9.4 ps at 130 ns and then kept falling, faster toward the end, about 0.05 ps a cycle at
300 ns. The mean of vctrl rose by 2.5 mV between 100 and 300 ns.

## Cause

A charge imbalance of C1 after the oscillator's start was suspected first. It does not fit, because a
C1 that settles through R1 gives an error whose slope shrinks with time, and here the slope grew.

The same deck was run by hand for 250 ns with the reference held low and the dividers held, the filter
preloaded to 0.6337 V, band 8 and code 18 (`tt`, schematic). From 50 ns on vctrl stayed within 0.1 mV,
yet the oscillator fell from 2.1 to 3.4 MHz below 8 GHz by 240 ns and was still falling. The nets that
moved were vvar and the varactor gate taps. The tank's start pulled them down by 1.9 mV (vvar) to 6.7 mV
(the top tap), after which they crept back to their operating points with a time constant near 170 ns.
The network is fed by current sources through long rppd strips, and no DC current reaches it from the
varactor gates, so its settled level is its operating point. In the closed run the loop tracked this
drift by charging C1, which cost several ps of phase error that was still changing at 300 ns.

## Fix

The start procedure now preloads the quiet nets of the resistor network around vvar, which the bench finds
in the netlist, to levels at which they stand at their operating points once the start-up has passed.
The levels come from open runs of 20 ns with the dividers held. Each run moves every net's preload by its
distance from its operating point at the end of the run, and moves the filter preload along the tuning
slope until the settled frequency lies within 0.25 MHz of 8 GHz. The short run that finds the first
feedback edge and the closed run start from the same preloads.

With this start the `lock` bench at `tt` (schematic) passed its settling check with a drift of 0.145 ps,
a wander of 0.13 ps and a static phase error of 3.4 ps. Three open runs of 20 ns were needed, which added
about 190 CPU seconds to the bench. The static error fell from 8.0 ps because the loop no longer tracks the
oscillator's drift. The `cycles` bench at `tt` moved its correction only from 1.477 to 1.492 with the same
start, so the start was not what holds that figure near its upper limit of 1.5.
