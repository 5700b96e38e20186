# cml_div2: first divider's I/Q error set by its dummy load

## Seen

The first `divider` bench loaded the first divider with plain 25 fF capacitors in place of the I and Q
buffers and left out the 34 fF dummy that `divider_chain` puts on the Q outputs. It gave an I/Q error of
6.5 degrees at `tt` (schematic). With `divider_chain` itself in the bench, and so with every load of
`pll_top`, the error was 1.21, 2.07 and 0.36 degrees at `tt`, `ss_hot` and `ff_cold`, with Q late at every
corner (`divider` bench, schematic, worst over 7.84 to 8.16 GHz and 0.35 to 0.45 V a side).

## Cause

The error moves by about 0.2 degree for each femtofarad of difference between the I and Q loads, so the
first bench measured its own missing dummy. With the second divider and the dummy taken off, leaving the
same buffer and wire on both sides, the error at 8 GHz and 0.4 V a side was under 0.02 degree at the three
corners, so the latches themselves are balanced. The 34 fF dummy was heavier than the load of the second
divider's switching clock gates. Being a cap_cmim, it also follows the capacitor corner: a 4.4 um square
measured 32.7, 29.7 and 26.8 fF at `ss_hot`, `tt` and `ff_cold` at 4 GHz, while the second divider's input
stayed between 33.3 and 34.0 fF (small-signal runs of the schematic).

## Fix

The dummy is 29 fF (4.4 um square), which centres the error between `ss_hot` and `ff_cold`. The `divider`
bench now gives 0.09, 0.93 and 0.77 degrees at `tt`, `ss_hot` and `ff_cold` (schematic), and the row
`divider_quadrature` holds it to 3 degrees. What remains is the capacitor corner of the dummy.
