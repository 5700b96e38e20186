# pfd: flip-flop set at the operating point

## Seen

Mismatch sample 7 of the `pump` bench at `tt` gave a static phase of 30.8 ps against 25 ps, while the
other seven samples met it. dn sat at vdd from time zero, the pump drew over 400 fC from the filter
before the first feedback edge, and vctrl fell from its preload of 0.546 V to 0.16 V. The zero of net
charge was then found on a filter still recovering from that, with cp near 0.35 V.

## Cause

While its clock is low, the output node of each flip-flop (upbi, dnbi) is held by nothing but its own
capacitance. Its value at the operating point is whatever the solver lands on, and the device mismatch of
sample 7 tipped the down flip-flop into the set state.

## Fix

A pmos of 0.15u/20u with its gate at vss holds each output node high while the clock is low, which draws
0.16 to 0.45 uA against the flip-flop's own 2 um devices. Both flip-flops now start cleared, and sample 7
gives 0.93 ps. The keepers' channels load the flip-flop outputs, which lengthens the reset pulse at `tt`
from 109 to 120 ps (`pfd` bench). The `pump` bench also fails if vctrl has moved more than 10 mV from its
preload when the charge is measured.
