# peak_detector: high trip point off by 18 mV at ss_hot after the core changed

## Seen

The detector's thresholds had been centred on the loaded tank of an earlier core (trip errors +11.6 and
-11.7 mV). With the core of eleven staggered varactors a side, the CI run gave a high trip error of
+18.0 mV at ss_hot against the specification's 15 mV. The peak bench then read, on the schematic:
low +13.9, +3.8, -4.1 mV and high +18.0, +4.9, -4.6 mV at ss_hot, tt and ff_cold.

## Cause

The trip points are set on the tank that the detector loads; the new core's band, code and swing step
at 8 GHz differ from the old one's, and the rectifier's gain and offset follow them. The thresholds were
not centred again after the core changed.

## Fix

xr4 goes from 43.9 to 43.6 um (th_lo about 1.5 mV lower) and xr3 from 11.81 to 11.69 um (th_hi about
2.1 mV lower), which centres both trip points between ss_hot and ff_cold. The peak bench then read low
+8.8, -1.2, -9.1 mV and high +11.0, -1.9, -11.3 mV at ss_hot, tt and ff_cold (signoff sim peak,
schematic).
