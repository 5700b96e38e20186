# osc_core: logic supply ripple reached the tank through the bit drivers

## Seen

With one minimum inverter between each band pin and its switch, 20 mV of 62.5 MHz ripple on the logic
supply put a sideband of -63.3 dBc on the tank at tt, band 8 (`vco` bench, schematic, measured against the
same run without ripple). Almost all of it came through the pin of band bit 3, whose switch was open. With
three inverters and the last one sized to the switch, the pin's share fell to -118.7 dBc, but the ripple on
the core's own `vdd` then gave -51.9 dBc. Decoupling capacitors on the switch gates brought that to
-66.7 dBc, and the finished tank at tt gave -61.9 dBc, of which the band drivers' supply carried most:
with only those inverters on a clean supply the same deck gave -69.9 dBc.

## Cause

The common mode of the tank kicks the gate of an open switch at twice the carrier through the switch's
overlap capacitance, and the size of that kick followed the drive of whichever device held the gate. The
gates of the closed switches sit at the drivers' supply, so the ripple also reached the channel of every
closed switch directly.

## Fix

Three inverters re-drive each band bit, so the pin never reaches the stage that holds a switch gate, a
cap_cmim of 60 to 490 fF holds each switch gate at the carrier's harmonics, and every band and code
re-driver runs from `vdd` through 20 kOhm and 2 pF. The inverters draw no static current, so the filter
costs no level. The same tt deck gave -87.8 dBc at an unchanged frequency, and the `vco` bench now prints
-88.0, -92.4 and -82.7 dBc at tt, ff_cold and ss_hot (schematic).
