# Core bench: operating point at vbase

The `core` bench stopped at `ss_hot` with a singular matrix at `vbase` in the operating point of its AC
sweeps, while `tt` and `ff_cold` ran.

The bench feeds `vbase` from an ideal 80 uA source into the bias block's own output branch (rppd and an
npn13G2 diode). During a gmin step the diode is off, so the node has no path other than the resistor's
falling conductance, and the matrix went singular.

A `.nodeset` now starts `vbase` at 1.0 V and the diode at 0.75 V. The three corners then ran without a
warning (`core` bench, schematic).
