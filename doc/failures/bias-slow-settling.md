# bias: slow settling after the supply ramp

## Seen

With a 5 uA tail in the error amplifier, the outputs overshot by about 9 % at the end of the 1 us supply
ramp (vbg at 0.653 V) and took until about 1.8 us from the start of the ramp to come within 1 % at `tt`.
This is from a transient of the schematic at `tt`, run by hand before the `bias` bench existed.

## Cause

The amplifier drives the gates of every PMOS source in the block, about 10 pF at l = 4 um. With 2.5 uA in
each input device its transconductance was too low to follow vcc during the ramp or to remove the
kick's overshoot quickly.

## Fix

The tail is 20 uA, four times its mirror input, at a cost of 15 uA. The `bias` bench (schematic) now reports
settling within 1 % 0.6 us after the ramp or the enable edge at `tt`, and within 0.7 us at every corner.
