# vco: sideband measurement floor

## Seen

The first sideband figure fitted the zero crossings of one 36 ns run with ripple, and gave -60.2 dBc at tt.
The same fit on the same run without any ripple gave -65.4 dBc, so the figure said little about the ripple.

## Cause

The swing, `vctrl` and the slow bias nodes still settle during the run, which bends the crossing times.
Over one 16 ns fit window such a bend projects onto the 62.5 MHz terms of the fit.

## Fix

The bench runs the same deck twice, with the ripple amplitude at 20 mV and at 0 V, and fits the difference
of the two sets of crossings, so the shared settling drops out. A dummy ripple source on an unconnected
node left every crossing unchanged, so the difference carries no numerical noise of its own. Ten times
the ripple raised the sideband by 20.0 dB, as a real modulation does.
