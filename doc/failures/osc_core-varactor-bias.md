# osc_core: varactor gate biases at vvar

## Seen

With the varactor gates biased at vvar - 0.15 V, vvar and vvar + 0.15 V (0.35 to 0.65 V at tt), the
varactors barely tuned over the vctrl working range. A small-signal C-V sweep of an rfmode lv NMOS
(10u/0.5u, source and drain on vctrl, schematic at tt) put the steep part of the curve where the gate
stands about 0.4 V above vctrl, so these biases served vctrl of 0 to 0.3 V.

## Cause

An inversion-mode varactor with its source and drain on vctrl changes capacitance where the gate is about
one threshold above vctrl, including the body effect. A gate bias near vvar alone sits a whole vctrl below
that point.

## Fix

A 1 MOhm rppd string from vvar up to vcc gives four taps at 0.14, 0.34, 0.54 and 0.74 of vcc - vvar
(about 0.64 to 1.24 V at tt), each biasing one varactor pair. The four pairs, 200 mV apart, give a gain
within 4 % of 283 MHz/V over the lock span at tt (schematic, `vco` bench). The string draws about 1 uA from
vvar.
