# pump: amplifier tails on an unconnected bias net

## Seen

While `preset` drove `cp` from 0.4 V to 0.8 V, the filter charged at about 1 V/us and `vctrl` was still
46 mV short after 300 ns. This is from a transient of the schematic at `tt`, run by hand before the
`pump_static` bench existed.

## Cause

The nmos tails of both amplifiers had their gates on a net named `nbias` that nothing drove, so the
nmos input pairs carried almost no current and only the pmos pairs worked. Above about 0.6 V the
follower had almost no transconductance.

## Fix

The tails take their gate from the `iref` diode. The DC sweeps of the pump were rerun after the change.
