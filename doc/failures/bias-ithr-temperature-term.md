# bias: PTAT-weighted ithr moved the trip points

## Seen

The first `ithr` was a flat part plus a PTAT part, rising by 0.032 uA/K. With that bias cell feeding the
peak detector, `trip_lo` came out at 784 mV at `ss_hot` and 624 mV at `ff_cold`, and `trip_hi` at 816 mV at
`ff_cold` and above the top of the sweep (980 mV differential peak) at `ss_hot`. These figures come from the
`peak` bench deck with the earlier bias cell on the schematic, run by hand.

## Cause

The thresholds are `ithr` through rppd resistors, and the follower deficit they must cancel grows with
temperature. Against the bandgap voltage over an rppd resistor, `ithr` must therefore fall by about 1.1e-4
per kelvin. The PTAT-weighted current rose instead, and at `ss_hot` it was 15 % above the current the
detector needs.

## Fix

A PMOS copy of 2.23 mirror units supplies the flat part, and `xqt` sinks a PTAT current of about 2.2 uA
straight from the `ithr` pin, set by `xrp` against the core. In operating points of the schematic run by
hand, `ithr` stays within 0.2 % of 0.6 V over rppd times (1 - 1.1e-4/K (T - 27 C)) at `tt`, `ss_hot` and
`ff_cold`. The slope at 27 C reads -0.007 uA/K in the `bias` bench (schematic), steeper than 1.1e-4 of
20 uA, because rppd rises by about 1.7e-4 per kelvin and the mirror current is flat as a current. Every
trip point of the `peak` bench (schematic) now lies within 9 mV of its window edge.
