# pfd: reset pulse twice as long as intended

## Seen

With a NAND of the up and down outputs and three inverters in the reset path, up and down overlapped for
270 to 310 ps at zero offset. This is from a transient of the schematic at `tt` with the real pump as
load.

## Cause

The loop from a flip-flop output through the reset and back held seven gate delays of 35 to 50 ps each.

## Fix

The reset is a NOR of the two active-low flip-flop outputs, which drives the four reset devices
directly. The `pfd` bench (schematic) prints `reset_ps` = 142 at `tt`, 198 at `ss_hot` and 100 at
`ff_cold`.
