# peak_detector: bench stopped on a wandering tank envelope

## Seen

The `peak` bench at `tt` with the temperature set to -40 C (schematic) stopped at band 9, code 18, with
"the trace is not settling (step ratio 9.79)". The tank's differential peak read 925.50, 925.43 and
924.69 mV in the three 1 ns windows at 6.5, 11 and 15.5 ns.

## Cause

The swing was extrapolated as one decaying pole, like `pk`. The tank's envelope is not a single pole. At
some codes it wanders by about 1 mV over the run, so two small steps of very different size gave a step
ratio above 2, and a trace that turns back would have been carried on for several mV.

## Fix

Only a swing that decays (two steps of one sign, the second smaller) is extrapolated, with its pole taken
no slower than 10 ns. Any other swing is read in its last window, and the bench fails if that window
still differs from the one before by 2 mV or more. The `pk` traces keep the one-pole fit, but a trace that
turns back goes on at no more than 9 ns, twice the detector's own pole, instead of the 25 ns of the loop
benches. Replayed on the same waveforms, the trip points read 699.9 and 897.3 mV.
