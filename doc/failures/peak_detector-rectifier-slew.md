# peak_detector: rectifier gain followed the tank's common mode

## Seen

The first average-responding schematic had the followers straight on `rect` and the 100 uA sink on the
same node. In oscillator waveforms from `tt` replayed through the detector by hand (schematic), `pk` rose
by 0.352 V per volt of differential swing, against 0.3215 V for the true mean of the higher tank node.
With 1.9 kOhm between `rect` and the sink the gain fell to 0.331 V/V, but `pk` still rose by 3.1 mV
(9 mV of trip point) when the tank's common-mode harmonic was scaled by 0.8, and by 28 mV with no
common-mode harmonic at all. A plain sine on a flat common mode read 0.414 V/V in the `peak` bench at
`ss_hot` and `ff_cold`, so its 0.825 V step crossed `th_hi`.

## Cause

The higher tank node falls into a sharp notch at each zero crossing, at up to 2e10 V/s, while the sink
pulls `rect` down at only its current over the node capacitance. `rect` cut off the bottom of each notch.
The notch is shallow on the loaded tank, because the common-mode harmonic fills it, and deep on a sine,
so the error followed the common mode that the mean was meant to ignore.

## Fix

Each follower drives `rect` through 1 kOhm (`xre1`, `xre2`, and `xre3` in the replica), which rounds the
notch over about 0.1 V of swing, so `rect` never has to fall faster than the sink can pull it. The sink's
drain stays behind `xr0`. In the same replay `pk` moves by 0.9 mV for a common-mode harmonic scaled by 0.8
and by 0.2 mV with none, and the sine and the loaded tank give the same trip points.
