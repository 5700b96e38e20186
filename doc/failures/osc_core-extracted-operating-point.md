# Operating point of the extracted core

The first `vco` run on the extracted core at `ss_hot` sat for over ten minutes in one operating point,
band 4 with the tail off, in dynamic gmin stepping. The `core` bench stopped on singular-matrix warnings
at inner nodes of the core (`tt`, `ff_cold`) and at the npn13G2 of its own `vbase` branch (`ss_hot`).

Magic draws each long rppd as series segments, and the extracted netlist holds every tail DAC finger as
a device of its own (1648 lv NMOS against 76 in the schematic). The inner nodes of the segments reach the
rest only through the resistors, whose conductance falls at the large voltages of a gmin step. Whether
gmin stepping converged depended on where it started: a guess of 0.3 V on the tail cured the stall at
`ss_hot` but caused one at `tt` after the core was redrawn.

The `core` bench now shunts each node to ground by 1 TOhm (`rshunt`, 1 pA a volt against a tank
conductance of about 3 mS) and starts the bank plates at their 0.6 V. A singular
step inside the core, or in the bench's own `vbase` diode, is allowed in the log, since a failed
operating point still aborts the run. With these the `core` bench ran at all three corners on the drawn
core with the schematic's 266 fF fixed capacitor. The loop benches simulate the core's schematic and do
not carry these settings.
