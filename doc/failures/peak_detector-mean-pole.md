# peak_detector: slow mean after the emitter resistors

## Seen

With 1 kOhm in each follower's emitter and 1 kOhm in each step of the ladder, a 25 mV code step of the
sine in the `peak` bench at `tt` (schematic) was still 1.6 mV from its final level 20 ns later, and the
bench failed its settling check.

## Cause

`rect` is no longer a stiff node. The ladder charges through the emitter resistor of the conducting
follower as well as its own resistors, about 3.3 kOhm into 2.5 pF, a pole near 9 ns.

## Fix

Each ladder resistor is 0.26 kOhm (`xr1`, `xr2`), with 0.5 pF on `hold` and 2 pF on `pk`, which puts the
pole near 4 ns. A 25 mV code step of the sine now settles to 1 mV by the second comparator decision after
it, 19.9 ns, at `tt`, `ss_hot` and `ff_cold` (`peak` bench, schematic).
