# peak_detector: replica offset from the threshold current

## Seen

In an operating-point run of the first schematic at zero swing, `pk` sat 4.8 mV below the replica level at
tt and 8.6 mV below at ff_cold, which moves both trip points by twice that in differential swing.

## Cause

The threshold chain takes `ithr` from a PMOS mirror into `th_hi` and returns it to the replica node. An
NMOS copy of `ithr` took it back out of that node. The two copies differed by about 0.5 uA because their
drain voltages differ, and the difference flowed through the 7.5 kOhm level-shift resistor of the replica.

## Fix

A twin of the PMOS output now feeds `pk`, so both level-shift resistors carry 40 uA from ibias less one PMOS
copy of `ithr`. The two PMOS outputs sit at nearly the same drain voltage, and the same run gives an offset
under 2 mV at every corner.
