# cml2cmos: clock lost at ss with -40 C and a small input

## Seen

The first schematic coupled the CML input straight into self-biased inverters, with a weak cross-coupled
pair after the second stage. It met the duty cycle at `tt`, `ss_hot` and `ff_cold`. At ss with -40 C and
1.14 V it still worked at the nominal 0.3 V peak-to-peak a side, but with 441 ps of delay, and with the
input cut to 0.2 V `c1g` no longer toggled. These figures come from the `tspc` bench on the schematic, run by
hand with that corner's models and a reduced source swing.

## Cause

At that corner the two thresholds add up to about 1.06 V against a 1.14 V supply, so a self-biased
inverter rests in weak inversion with about 3.5 uA. Each stage then has an estimated gain-bandwidth near 2 GHz, and
the hysteresis of the cross-coupled pair took the rest of the small signal.

## Fix

An NMOS pair with rppd loads, biased from `ibias` at about 125 uA, now limits the input before the
coupling capacitors, and the cross-coupled pair is gone. The same hand run passes with 0.15 V a side at
ss with -40 C (440 ps of delay, 50.2 % duty), and the duty cycle stays within 0.4 % of 50 % at the
bench corners.
