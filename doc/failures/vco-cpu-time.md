# vco: bench over its CPU budget

## Seen

The first full bench with five `vctrl` points per band, both temperature ends and the new figures took
1002 CPU seconds at tt while other simulations ran on the machine, against about 720 allowed.

## Cause

Every run started from a 5 mV imbalance, so the swing overshot and settled for about 3 ns, and the
frequency measured over the nanosecond before 2.5 ns was still up to 1.5 MHz off. The calibration search
started far from its answer, and the safe, stress and ripple runs were longer than they needed to be.

## Fix

Each run now starts with a 0.35 pC charge put across the tank, which brings the swing near its end value
at once, so the frequency over the nanosecond before 2.2 ns is within about 0.5 MHz of its settled value.
The table runs last 2.2 ns, the settled-swing runs 4.5 ns, the calibration at the other temperature end
starts from the corner's code, and the ripple pair lasts 18 ns each. The bench then took 826 CPU seconds
at tt and 916 at ff_cold with the same kind of load on the machine, still above the budget; the table of
80 runs is about half of it.
