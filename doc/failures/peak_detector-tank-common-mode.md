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

The detector now reads the mean of the rectified swing instead of its peak. The followers run in
class A at 100 uA, each through 1 kOhm onto `rect`, so `rect` follows the higher tank node, and the
ladder through `hold` to `pk` takes its mean. The common mode's second harmonic averages out, because the
mean of the common mode is the centre tap whatever its waveform. In oscillator waveforms from `tt`,
`ss_hot` and `ff_cold` (bands 4 to 13, codes 12 to 22, schematic), the mean of the higher node above the
tank's mean is 0.3214 to 0.3236 of the differential peak, against 0.398 to 0.420 for the peak itself.
The thresholds were resized for the detector's gain of about 0.31, `ithr` feeds the chain directly, and
its PTAT part was resized (see the notes on the threshold copy and on `ithr`).

The `peak` bench now finds the trip points on the loaded tank, in the band nearest 8 GHz with `vctrl`
held through the loop filter, by interpolating the tank's differential peak where `pk` crosses `th_lo`
and `th_hi` between adjacent tail codes. It gives the trip points below (schematic).

| Corner | Low trip point | High trip point |
|---|---|---|
| `tt` | 698.1 mV | 896.7 mV |
| `ss_hot` | 708.2 mV | 911.6 mV |
| `ff_cold` | 690.4 mV | 888.4 mV |
