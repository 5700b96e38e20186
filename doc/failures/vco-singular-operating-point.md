# vco: singular matrix in one operating point at ss_hot

## Seen

The band table at ss_hot stopped on "singular matrix: check node xcore.var_tap0". Of its 80 runs only one,
band 2 at `vctrl` 0.4 V and code 17, gave the warning, and it did so again when run alone. ngspice went on
to gmin stepping and converged, but the bench treats the warning as a failed run.

## Cause

The varactor tap string is fed and drained by matched current sources, and `vvar` at its foot is set by
the bias block's own current source into the weak-inversion replica. While the operating point is sought,
a Newton step can leave that island defined by current sources alone.

## Fix

The bench's deck gives `vvar` a starting value of 0.5 V with `.nodeset`, which only guides the search.
The same run and its neighbours then found their operating points with no warning.
