# peak_detector: threshold current copied with a corner-dependent ratio

## Seen

In operating points of the first average-responding schematic run by hand, `th_lo` less the replica
level was 227.5 mV at `tt`, 219.5 mV at `ss_hot` and 236.9 mV at `ff_cold`, a spread of 17 mV that would
move the low trip point by about 55 mV of differential swing.

## Cause

The chain's current was a copy of `ithr` made by an nmos diode, an nmos copy into a pmos diode and a pmos
copy into `th_hi`. Their drain voltages differ by 0.3 to 0.45 V and follow `vcc`, so the chain carried
1.052, 1.022 and 1.087 times `ithr` at `tt`, `ss_hot` and `ff_cold`.

## Fix

The `ithr` pin feeds the chain directly through `xr5`, and the replica's sink carries one unit more than
the rectifier's to take the current back. The thresholds now follow the bias cell alone. In the same operating points `th_lo` less the replica
level reads 224.64 mV at `tt`, 226.81 mV at `ss_hot` and 223.15 mV at `ff_cold`, a spread of 1.6 %,
which is what `ithr` times rppd does over the corners.
