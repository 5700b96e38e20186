# cml_buffer: I and Q instances short of swing

## Seen

With the base shunt sized for the tank in every instance, the 2.5 mA instances driven by 0.3 V peak-to-peak
a side gave 275 mV peak-to-peak at 4.08 GHz in the `buffer` bench at tt (schematic), under the 0.3 V the PHY
needs.

## Cause

The divider's swing is a quarter of the tank's, and the division meant for the tank left the pair about
0.12 V of differential drive, too little to switch it fully. The shunt had been placed inside an
`.if (itail > 3m)` block, but the netlist that the sign-off command assembles moves every device out of the
conditional, so the shunt was built into the I and Q instances as well.

## Fix

The cell uses parameter expressions only. The shunt stays in every instance and the coupling capacitor
depends on `itail`: 28 fF for the 4 mA instance on the tank and 69 fF for the others. The I and Q instances
now give 367 mV at tt and 335 mV at ss_hot (schematic, `buffer` bench).
