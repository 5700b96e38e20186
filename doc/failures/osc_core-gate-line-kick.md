# osc_core: tail gate line kicked at start-up

## Seen

With the tail DAC gates fed straight from the 20 uA input diode, the swing overshot at start-up and then
crept down for tens of nanoseconds. At tt, band 8, code 16 (schematic, core and coil with capacitor loads)
the swing was 1.55 V differential peak after 5 ns and still 0.93 V after 40 ns, while the gate line fell
from 353 mV to 337 mV over the same time.

## Cause

The tail node rises by about 0.15 V as the swing grows, because the emitters follow the higher base. The
drain-gate overlap of the wide DAC devices couples that step into the gate line, which only the 20 uA diode
could restore against several picofarads of gate. The extra tail current raised the swing further, which
raised the tail again, so the disturbance settled on the time constant of the line.

## Fix

The gate line is now driven by a 400 uA diode, fed from the input diode through a cascoded 40 uA mirror and
a 1:10 PMOS mirror. The DAC units went from 10u/0.5u to 7.2u/0.36u, which halves the gate charge, and the
pass switches scale with their bit. The swing now settles within about 4 ns of start-up (schematic, `vco`
bench runs at tt), so a 5 ns run per point is enough.
