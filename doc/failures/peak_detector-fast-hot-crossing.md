# peak_detector: trip points low at the fast process and 105 C

## Seen

The `peak` bench at `ff_cold` with the temperature set to 105 C (schematic) puts the trip points at
683.2 and 880.6 mV of differential peak, 16.8 and 19.4 mV below the window edges and outside the 15 mV
that the rows allow. With `vcc` at 1.425 V the high trip point is still 16.3 mV low. The three corners
and the slow process at -40 C hold.

| Run | Low trip point less 0.7 V | High trip point less 0.9 V |
|---|---|---|
| `ss_hot`, -40 C | +12.0 mV | +11.9 mV |
| `ss_hot` | +8.2 mV | +11.6 mV |
| `tt` | -1.9 mV | -3.3 mV |
| `ff_cold` | -9.6 mV | -11.7 mV |
| `ff_cold`, 105 C | -16.8 mV | -19.4 mV |
| `ff_cold`, 105 C, `vcc` 1.425 V | -13.5 mV | -16.3 mV |

These runs were made on an earlier core. After the thresholds were centred again on the present core
(see the note on the trip after the core change), the same bench at `ff_cold` with the temperature set to
105 C reads -16.5 and -17.8 mV (schematic).

## Cause

One tank waveform from `ss_hot` (code 28, 906.4 mV) was replayed through the detector and bias cell alone,
with the tank's mean placed at `vcc` (run by hand). Settled, `pk` less `th_lo` reads 63.98 mV at
`ss_hot`, 66.71 mV at `tt`, 68.52 mV at `ff_cold` and 71.75 mV at the fast process and 105 C, a spread of
25 mV of swing. A waveform from the fast run at 105 C lands on the same line at a gain of 0.311, so the
tank's harmonics are not the cause. Two parts add up:

- `th_lo` less the replica level is 226.81 mV at `ss_hot` and 223.34 mV at the fast process and 105 C.
  `ithr` times rppd does not hold over the process corners, and in operating points `th_lo` less the
  replica spreads by 1.6 % over `ss_hot`, `tt` and `ff_cold`.
- `pk` less the replica level, settled, rises by 4.5 mV from `ss_hot` to the fast process at 105 C, and
  by 3.6 mV from -40 to 105 C at the fast process. The likely cause is that each follower turns on and
  off once a cycle at 8 GHz, at a current far below that of the npn13G2's peak ft, so its mean drop
  differs from the replica's DC drop by an amount that follows the HBT corner and temperature. With the
  sink and the replica doubled to 200 uA, the same replay narrows this part to 3.3 mV only.

The tank's own mean also sits 2.4 to 3.9 mV below `vcc` from the coil's DC drop, which grows with the tail
code and falls with Q. The replica's base is at `vcc`, so this reads as a further 3 to 4 mV of swing
between `ss_hot` and the fast corners.

## Fix

Not made. The threshold must come from a quantity that holds over the process corners, and the rectifier
must drop what the replica drops over the whole cycle. The high trip point spreads by 31 mV over these
runs, so no threshold setting alone can hold all of them within 15 mV.
