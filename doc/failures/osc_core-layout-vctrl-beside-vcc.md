# osc_core layout: control line beside the supply

## Seen

The extraction gave 75 fF between `vctrl` and `vcc` (extracted layout).

## Cause

Tracks and spines were ordered by name, so `vctrl` ran beside `vcc` in every varactor channel and at the
left edge of the core stack.

## Fix

`vctrl` takes the first track of its group, and the `vss` spine stands between the `vcc` and `vctrl`
spines. The coupling fell to 28 fF (extracted layout).
