# pump: pump current drifting with the corner through the mirrors' drains

## Seen

The first linear code used an NMOS copy of iref into a PMOS diode, a PMOS code DAC into a diode on vbn,
and a plain down source on vbn. At code 6 it gave 268 uA at `tt` against 245 uA intended, and with the
iref copy cascoded, Icp times the filter's R1 still moved from 1.683 V at `tt` to 1.632 V at `ss_hot` and
1.741 V at `ff_cold` (-3.0 and +3.5 %). These are from the `pump_static` bench (schematic).

## Cause

The lv devices' current moves about 2 % per 0.1 V of drain voltage near their saturation edge, and a
longer channel hardly helps (l = 4 um gave 2.2 %, from a DC sweep at `tt`). The iref copy's drain sat
0.26 V above its diode's, and the diode on vbn sat at 0.43 to 0.52 V over the corners while the down
source's drain follows cp. Both set the ratio of Icp to iref, so the product with R1 followed the process
and temperature rather than staying fixed.

## Fix

The down DAC is a wide-swing cascode mirror of iref. The drop of iref across an 8.75 kOhm rppd puts every
main device's drain about 0.16 V up, alike in the reference, the replica and the outputs at every
corner, and the code switches the segments' cascode gates. With fingers of 1 um by 0.5 um, vbn fell to
0.245 V at `ff` and 105 C, the reference's cascode had only 84 mV across it, its source sat 22 mV below the
outputs', and Icp times R1 rose 2.3 %. The fingers are now 0.5 um by 1 um, which lifts vbn by 80 mV and
leaves 10 mV between them. The `pump_static` bench (schematic) prints `icp_r1_v` =
1.672, 1.666 and 1.674 V at `tt`, `ss_hot` and `ff_cold`, 1.663 V at `ss` and -40 C and 1.702 V at `ff`
and 105 C.
