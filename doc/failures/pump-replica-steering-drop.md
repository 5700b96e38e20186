# pump: up against down off by 1.3 % with the cascoded DAC

## Seen

The first cascoded down DAC gave up currents 1.1 to 1.3 % above the down currents, growing with vctrl.
This is from the `pump_static` bench (schematic) at `tt`.

## Cause

The replica's down half had no copy of the down steering switch, so its cascodes' drains sat at cp while
the output's sat 0.135 V lower behind xmdnc. Their main devices' drains then differed by 5.6 mV, which near
the saturation edge is worth about 0.6 % of current.

## Fix

The replica has a seventh of xmdnc held on between mid and its cascodes. The bench prints
`mismatch_pct` = 0.022 at `tt` and 0.117 at `ss_hot`.
