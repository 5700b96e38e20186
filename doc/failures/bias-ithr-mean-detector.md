# bias: ithr temperature term against the average-responding detector

## Seen

With `ithr` fed straight into the peak detector's threshold chain and no PTAT sink, `th_lo` less the
replica level rose from 212.7 mV at -40 C to 216.5 mV at 105 C at `tt`, by 1.8 %, while `pk` less the
replica level for a fixed tank waveform moved by under 0.5 mV over the same range (operating points and
replays of the schematic, run by hand). The earlier PTAT sink of 2.2 uA pulls the other way and about
three times as hard.

## Cause

The bandgap current times rppd rises by about 1.2e-4 per kelvin. The earlier term was sized against the
follower deficit of the peak-responding detector, which grows with temperature. The mean of the rectified
swing has no such deficit, so the thresholds must stay flat.

## Fix

`xmof` gives 2.07 units and `xqt` sinks 0.74 uA of PTAT current at 27 C through 136 kOhm (`xrp`). In
operating points of the detector with both inputs at `vcc` (schematic, `tt`), `th_lo` less the replica
level now reads 223.95, 224.64 and 224.76 mV at -40, 27 and 105 C, with the thresholds as resized for the
average-responding detector.
