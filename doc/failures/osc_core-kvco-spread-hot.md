# osc_core: oscillator gain drooped at 0.8 V at ss_hot

## Seen

After `vvar` gained its temperature term, the gain at ss_hot in band 12 was 367.2, 371.2 and 321.0 MHz/V
at `vctrl` 0.4, 0.6 and 0.8 V, a spread of 9.1 % (`vco` bench, schematic).

## Cause

At hot the varactors' capacitance-voltage steps are broader and lower, so the top tap, which alone serves
0.8 V, gives less slope there, while the broad tails of all four groups add slope at the bottom. The
temperature term of `vvar` lowers every tap at hot by about 27 mV and adds to the tilt.

## Fix

The third and fourth taps rose by 20 and 60 mV, to 0.52 and 0.74 V above `vvar`, and the coupling
capacitors grew from 53 to 67 fF a varactor. Runs of the bench's own deck in band 12 at ss_hot then gave
a spread of 5.6 %, with 1.7 % at tt and 3.9 % at ff_cold.
