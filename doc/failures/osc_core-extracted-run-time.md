# Run time of the vco bench on the extracted core

The `vco` bench on the redrawn core (bias resistors beside the tank, fixed capacitor 217 fF) reached its
30-minute limit at `tt` and at `ss_hot` while it was still measuring the band table, with 15 and 12 of
its 80 runs done.

One 2.2 ns run of that table took 81 CPU seconds with the 1 TOhm shunt and 98 without it. A 4.5 ns run
of the same deck had taken 12 s on the schematic and 9 s on the first floorplan. The extracted netlist holds 1648
lv NMOS, most of them single fingers of the tail DAC, against 76 in the schematic, but the device count
alone does not explain the step between the two floorplans.

The cause is not found yet. Until it is, the range rows have no figure on the extracted core.
