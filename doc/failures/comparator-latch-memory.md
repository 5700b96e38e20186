# comparator: 2 mV decisions followed the last one

## Seen

In the first schematic a NAND latch sat directly on the StrongARM outputs. A 2 mV input of one sign after
a 2 mV input of the other sign gave the old answer at `tt`, `ss_hot` and `ff_cold`: at the falling edge
both outputs fell, but the output on the side that had won the last decision fell faster. This is from a transient of the
schematic through 2 kOhm sources, run by hand before the `comparator` bench existed.

## Cause

A NAND input loads its StrongARM output with a capacitance that depends on the state the latch holds. The
stack device whose source is held at ground by the other input is in inversion, and its twin on the other
side is not. A difference of about a femtofarad on a node of a few femtofarads outweighs a 2 mV input, so the latch
favoured its own last state.

## Fix

Each StrongARM output drives an inverter, and the inverters set and reset a NOR latch. Both inverters are
in the same state at every decision, so the two outputs see equal loads. The `comparator` bench now makes
no wrong decision at the three corners, with every 2 mV case following a decision of the other sign.
