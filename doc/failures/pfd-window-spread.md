# pfd: window detector spread over the corners

## Seen

With a 1 um inverter driving 2.3 kOhm of rppd into a gate capacitor, the edges of the `phase_ok`
window lay at 265 to 275 ps at `tt`, 325 to 335 ps at `ss_hot` and 230 to 240 ps at `ff_cold`. A
stronger driver with a longer resistor brought `tt`, `ss_hot` and `ff_cold` inside 200 to 300 ps, but
`ss` at -40 C still gave 305 to 315 ps. These are from slow phase-ramp transients of the schematic.

## Cause

First the driver's on-resistance, which was comparable to the resistor, and then the receiving inverter
set much of the delay. The falling rc node met a receiver threshold that moves with the corner, and the
crossing time moved with it, by up to 60 ps between `ss` cold and `ff` hot.

## Fix

The driver is 2 um and the resistor 13.3 um long, the rc node rises instead of falling, and a buffer on
each side restores the polarity. The threshold shift now partly cancels the change in gate delay. In the
same ramp runs the window edges lie at 255 to 265 ps (`tt`), 275 to 280 ps (`ss_hot`), 230 to 240 ps
(`ff_cold`), 270 to 280 ps (`ss`, -40 C), 220 to 230 ps (`ff`, 105 C, 1.14 V), 225 to 235 ps (`ss`
with `bcs` passives) and 275 to 285 ps (`ff` with `wcs` passives).
