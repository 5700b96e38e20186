# tspc_div4: operating point failed with the clock at rest

## Seen

An operating point of `cml2cmos` with the feedback `tspc_div4` on its output and `rstb` high failed at ss
with -40 C ("Transient op failed, timestep too small" after gmin and source stepping). The same deck
converged with `rstb` low, and `cml2cmos` alone converged.

## Cause

With the clock at rest, some dynamic nodes of each stage have every device off (with the clock high, the
first-stage node when `q` is low, and the precharged node). Only leakage and gmin hold them, and at
-40 C on the slow models that is too little for the solver.

## Fix

The input-capacitance deck of the `tspc` bench holds the divider in reset. A deck that starts a
`tspc_div4` with `rstb` high should set `q1` and `q2` of the instance with `.ic`, or start in reset.
