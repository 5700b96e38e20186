# Run time of the vco bench on the extracted core

The `vco` bench on the redrawn core (bias resistors beside the tank, fixed capacitor 217 fF) reached its
30-minute limit at `tt` and at `ss_hot` while it was still measuring the band table, with 15 and 12 of
its 80 runs done.

One 2.2 ns run of that table took 81 CPU seconds with the 1 TOhm shunt and 98 without it. A 4.5 ns run
of the same deck had taken 12 s on the schematic and 9 s on the first floorplan.

Cause: device evaluation and the solver. Magic's netlist holds one lv MOS a finger, 2021 in all, of
which 320 are dummies with every terminal on `vss` and most of the rest fingers of the tail DAC, and
about 1,500 coupling capacitors that fill the matrix, on which the default sparse solver is slow. A
2.2 ns run at `tt` in band 0 (vctrl 0.35 V) took 59 s on Magic's netlist, 15.7 s with each group of
parallel fingers written as one instance with the kit's `m` and the dummies dropped, and 7.1 s on that
netlist with KLU, against 4.6 s on the schematic. The frequency was 7.278054 GHz on Magic's netlist and
within 1 ppm of it on the merged one, on either solver.

Fix: `layout/merge_extracted.py` writes the simulated netlist from Magic's (fingers merged by `m`,
dummies dropped, `rfmode` fingers, resistors and capacitors kept as extracted), and every deck that holds
the core runs its transients on KLU through `benches/core_op.py`, with the default solver as its
fallback.
