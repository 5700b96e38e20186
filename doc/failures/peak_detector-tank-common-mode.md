# peak_detector: low trip point high in the oscillator

## Seen

In the oscillator runs of the `cycles` bench at tt (band 9, vctrl preloaded to 0.6 V, schematic), `pk`
settles 22.5 mV below `th_lo` at code 16 with 0.785 V differential peak on the tank, about 2 mV below it
at code 17 (0.84 V) and 18 mV above it at code 18 (0.90 V). The low trip point therefore lies near
0.85 V of tank swing, against 0.70 V in the `peak` bench, which drives the detector with a sine through
100 ohm and finds the trip within 7 mV of 0.70 V. The lowest passing code, 18, gives 0.90 V, the top of
the window.

## Cause

The followers see each tank node's own peak. In the oscillator the common mode of the tank carries a
second harmonic from the pair's current pulses through the centre tap, and at the swing peaks it sits
110 to 125 mV below its mean of 1.497 V. Each node therefore peaks about 0.1 V lower than a differential
sine of the same swing on a flat common mode, which is what the `peak` bench applies and what the
thresholds were set against.

## Fix

Not made yet. The detector's threshold or its bench must take the tank's real waveform into account, for
example by driving the `peak` bench from the loaded tank, or by referring the replica to the tank's
common mode at the peaks. Until then the calibrated code sits about two codes above the one whose swing
is 0.70 V, and the high trip point must be checked the same way.
