# osc_core: closed bank switch at the stress limit

## Seen

At tt, band 0 and the calibrated code, the gate of the closed bit-3 switch reached 1.29 V against its bulk
while `vdd` was 1.2 V (`vco` bench, schematic). With the drivers scaled up, the same switch at ff_cold still
saw 1.319 V from gate to plate against the 1.32 V that an lv MOS may see: its gate sat at `vdd` (1.26 V)
and its plates, clamped to vss, swung from -0.07 to 0.13 V.

## Cause

The gate was first driven by a minimum inverter of about 2 kOhm, and the tank's common mode, coupled
through the 48 um switch's overlap, lifted it by about 90 mV at twice the carrier. Once the gate was held,
the same common mode, coupled through the bank capacitors onto the plates of the closed switch, took the
plates below vss by 70 mV, so the gate-to-plate voltage still exceeded `vdd`.

## Fix

The last inverter of each band driver is scaled with its switch (up to 4 um and 8 um for bit 3) and each
gate carries a decoupling capacitor. A 12 kOhm rppd in series with each plate clamp leaves a closed
switch's plates at about 0.1 V, a sixth of the open level from the same divider, so their swing stays above
vss and the gate-to-plate voltage stays near `vdd`. The bank's worst stress is now 1.210 V at tt and
1.274 V at ff_cold (`vco` bench, schematic).
