# pump: hold stage rings on the 2 pF idle capacitor

## Seen

With the idle hold stage added and the idle capacitor left at 2 pF, idle still fell from 0.42 V to 0.17 V
in the first 2 ns pulse of up alone at code 15 and `vctrl` = 0.4 V, then swung back up to 0.49 V. At 0.6 V
with down alone it swung between 0.89 V and 0.39 V. The charge per pulse over its width moved by up to
10.8 % from the short pulse's. This is from transients of the schematic at `tt` with cp held, run by hand
with the trains of the `pump_static` bench.

## Cause

The stage needs about 1.5 ns to turn on, because its output gates start from the rails and are slewed by
currents of 5 to 10 uA. In that time 350 uA takes 2 pF down by 0.25 V. Once on, the stage pushes its full
current for as long again before its gates are back, which drives idle past cp by as much.

## Fix

With 8 pF on idle, idle sagged by about 0.11 V before the stage caught it and did not overshoot, and the
same trains stayed within 3.5 %. The idle capacitor is 12.5 pF, with which the `pump_static` bench's
one-sided trains stay within 3.27 % at every corner.
