# tspc_div4: one more input edge after a late release

## Seen

The `tspc` bench printed `reset_edges = 3` at `ss_hot` and 2 at `tt` and `ff_cold`, from the schematic.
At `ss_hot` the release of `rstb` crossed mid-supply 20 ps before a rising edge of `c1g`.

## Cause

The release is asynchronous to the clock. The first stage leaves reset a gate delay after `rstb` rises,
and an input edge that comes before then is not counted. This is normal for a
flip-flop and only moves the count by one.

## Fix

The bench releases `rstb` in the middle of an input period (10.75 ns, 0.4 ns or more from every
`c1g` edge at the three corners), so the count is 2 at every corner. A level above that needs the exact
count must release `rstb` away from the rising edge of the divider's clock.
