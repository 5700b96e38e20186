# pump: preset error from subthreshold mirrors

## Seen

With l = 0.5 um and 1 um mirrors in the idle follower, `cp` sat 10 to 12 mV above `vpre` = 0.4 V
during preset. This is from DC sweeps of the schematic at `tt`.

## Cause

At 0.4 V only the pmos input pair works, and its nmos load mirrors run in weak inversion with drain
voltages about 0.3 V apart. Drain-induced barrier lowering then unbalanced the mirror by tens of percent.

## Fix

The nmos mirrors under the pmos pairs are l = 4 um and the pmos mirrors l = 2 um in both amplifiers. The
`pump_static` bench (schematic) prints `preset_error_mv` = 2.7 at `tt` and 6.7 at `ss_hot`, the latter at
0.4 V.
