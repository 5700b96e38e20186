# bias: bench stopped by a singular matrix in the operating point

## Seen

The compliance sweep of the `bias` bench stopped at `ss_hot` on the line "singular matrix: check nodes
q.xdut.xqb.qnpn13g2#baseBI and xdut.xr1.dt", although ngspice finished the sweep. Setting node guesses
with `.nodeset` on the mirror gate and the two diode nodes made the operating point crash ngspice
(exit -11) at every corner.

## Cause

Every operating point that holds an npn13G2 misses its first Newton solve (the thermal limiter of the
model reports NaN), even a single diode fed by a PMOS. ngspice then uses gmin stepping, and one of its
steps can be singular before the solution converges. Source stepping fails outright.

## Fix

The bench allows that one warning, for npn13G2 nodes inside the block only, in its two DC decks. The
start-up check compares the operating point with the end of both start-up transients, which begin from
zero supplies, so a wrong operating point shows as `startup_ok = 0`. No `.nodeset` is used.
