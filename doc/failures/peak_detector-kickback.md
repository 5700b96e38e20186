# peak_detector: comparator kickback on pk

## Seen

With 0.5 pF on `pk` and on each threshold, the two StrongARM comparators clocked at 62.5 MHz moved `pk` by
up to 10 mV at each clock edge in the `peak` bench at tt (schematic).

## Cause

The level-shift resistor recovers a kick with a 3.75 ns time constant, and `pk` takes the kick of both
comparators, so a decision still saw part of the previous kick and the ripple could not be held under 5 mV.

## Fix

`pk` now carries 2 pF and each threshold 1 pF. The ripple, kick included, is 2.2 to 3.8 mV over the three
corners, and a 25 mV code step settles to 1 mV in 52 to 68 ns, within five clock cycles (schematic, `peak`
bench).
